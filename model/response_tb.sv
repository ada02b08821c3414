// Response of the column model to a list of photocurrents, one read line each at code 16.

`timescale 1ns/1ps

module satcol_response_tb;

    import satcol_parameters::*;

    localparam real PERIOD   = 100.0;         // ns, 10 MHz
    localparam int  EXPOSURE = 10000;         // ticks from the zero release to the end of RD1
    localparam int  SHORTED  = 20;            // ticks of zero before each release

    real  photocurrent;
    logic zero;
    real  anode;
    real  anode_rd1;
    real  anode_rd2;
    real  difference;
    real  offset;

    satcol_photodiode photodiode (.photocurrent, .zero, .anode);

    satcol_read_chain chain (.anode_rd1, .anode_rd2, .difference);

    // READ LINE
    // RD1 ends EXPOSURE ticks after the release (position 15), zero closes one tick later and RD2
    // ends at position 28, as the control logic runs a line.
    initial begin
        string path;
        int    file;
        int    count;
        real   current;

        if (!$value$plusargs("points=%s", path)) $fatal(1, "response: no +points=PATH given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "response: point list %s not found", path);
        offset       = get("output_offset_v");
        photocurrent = 0.0;
        zero         = 1'b1;
        anode_rd1    = 0.0;
        anode_rd2    = 0.0;

        count = 0;
        while ($fscanf(file, "%f", current) == 1) begin
            photocurrent = current;
            zero = 1'b1;
            #(SHORTED * PERIOD);
            zero = 1'b0;
            #(EXPOSURE * PERIOD);
            anode_rd1 = anode;
            #(PERIOD);
            zero = 1'b1;
            #(12 * PERIOD);
            anode_rd2 = anode;
            #(1);
            $display("response %e %.6f %.6f %.6f", current, 1e3 * (difference + offset), anode_rd1, anode_rd2);
            count++;
        end
        $fclose(file);
        if (count == 0) $fatal(1, "response: point list %s holds no current", path);
        $finish;
    end

endmodule
