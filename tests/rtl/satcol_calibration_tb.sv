// Repeated calibrations of the column model, one line of codes each.

`timescale 1ns/1ps

module satcol_calibration_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    real        photocurrent = 0.0;
    real        difference;
    logic [4:0] trim;
    logic       done;

    satcol_model #(.EXPOSURE(30), .READ_PATH(0)) dut (.*);

    always #50 clk = ~clk;

    // PASS CODES
    // Rebuilt from the trial code at each strobe and the decision held when it falls.
    int   strobes;
    logic [4:0] trial, code, code_straight, code_crossed;

    always @(posedge dut.strobe) trial = dut.dac;

    always @(negedge dut.strobe) begin
        if (dut.cmp ^ dut.pol) code = trial;
        strobes++;
        if (strobes == 5) begin
            code_straight = code;
            code = '0;
        end
        if (strobes == 10) code_crossed = code;
    end

    initial begin
        int calibrations;
        if (!$value$plusargs("calibrations=%d", calibrations)) $fatal(1, "no +calibrations=N given");
        rst_n = 1'b1;
        #10 rst_n = 1'b0;

        for (int run = 0; run < calibrations; run++) begin
            repeat (3) @(negedge clk);
            strobes = 0;
            code = '0;
            code_straight = 'x;
            code_crossed = 'x;
            rst_n = 1'b1;
            @(posedge done);
            #1;
            if (strobes != 10) $fatal(1, "calibration %0d saw %0d strobes", run, strobes);
            $display("calibration %0d straight %0d crossed %0d kept %0d offset_mv %.4f",
                     run, code_straight, code_crossed, trim, 1e3 * difference);
            @(negedge clk);
            rst_n = 1'b0;
        end
        $display("calibrations done");
        $finish;
    end

endmodule
