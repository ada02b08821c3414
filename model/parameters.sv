// Parameters of the column model, read from the file that its bench writes.

package satcol_parameters;

    // Each line of the file is "name value", with value a real number. The file is named by the
    // plusarg +parameters=PATH. A name that is missing or unparsed stops the simulation, so no
    // parameter falls back to a default.
    function automatic string path();
        string name;
        if (!$value$plusargs("parameters=%s", name)) begin
            $fatal(1, "model: no +parameters=PATH given");
        end
        return name;
    endfunction

    function automatic real get(string name);
        int    file;
        int    count;
        string key;
        real   value;
        string line;
        file = $fopen(path(), "r");
        if (file == 0) $fatal(1, "model: parameter file %s not found", path());
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#") continue;
            count = $sscanf(line, "%s %f", key, value);
            if (count == 2 && key == name) begin
                $fclose(file);
                return value;
            end
            if (count == 1 && key == name) $fatal(1, "model: parameter %s has no number", name);
        end
        $fclose(file);
        $fatal(1, "model: parameter %s missing from %s", name, path());
        return 0.0;
    endfunction

    // TABLES
    // A table of n entries is stored as name_0 to name_(n-1).
    function automatic real entry(string name, int index);
        return get($sformatf("%s_%0d", name, index));
    endfunction

endpackage
