// Self-checking testbench of the calibration logic running the column model.

`timescale 1ns/1ps

module satcol_model_tb;

    parameter int EXPOSURE = 30;
    localparam int LINE_TICKS = EXPOSURE + 19;
    localparam int DONE_TICK  = 196;
    localparam int DONE_LIMIT = 400;          // 40 us at 10 MHz

    logic       clk = 1'b0;
    logic       rst_n;
    real        photocurrent = 0.0;
    real        difference;
    logic [4:0] trim;
    logic       done;

    satcol_model #(.EXPOSURE(EXPOSURE), .READ_PATH(0)) dut (.*);

    always #50 clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;

    // TICK COUNT
    // Tick 0 is the first rising edge that samples rst_n high.
    int tick = -1;
    bit counting = 0;
    bit reset_seen = 0;

    always @(posedge clk) if (counting) tick <= tick + 1;

    task automatic fail(string message);
        failures++;
        $display("FAIL tick %0d: %0s", tick, message);
    endtask

    // OUTPUTS
    // The model leaves pre unconnected, so it is taken from the logic inside.
    logic [10:0] phase_bits;
    logic [20:0] outputs;
    assign phase_bits = {dut.zero, dut.rs, dut.ctrl.pre, dut.rd1, dut.rd2, dut.top, dut.share, dut.rst,
                         dut.pol, dut.strobe, done};
    assign outputs = {phase_bits, dut.dac, trim};

    // MODEL'S OWN TRANSFER
    // Read from the same parameter file, as a read sees it: the term across the short at code 16 is
    // stored on C_F and adds to every code.
    real seen [32];
    real threshold_straight, threshold_crossed;
    bit  quiet;

    initial begin
        real stored;
        stored = satcol_parameters::entry("trim_reset_term", 16);
        for (int code = 0; code < 32; code++) seen[code] = satcol_parameters::entry("trim_offset", code) + stored;
        threshold_straight = satcol_parameters::get("threshold_straight");
        threshold_crossed  = satcol_parameters::get("threshold_crossed");
        quiet = satcol_parameters::get("comparator_noise") == 0.0 && satcol_parameters::get("ota_noise") == 0.0
             && satcol_parameters::get("sampled_noise") == 0.0;
    end

    function automatic int reference_pass(bit crossed);
        int code = 0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            int trial_code = code | (1 << bit_index);
            bit decision = crossed ? seen[trial_code] < threshold_crossed : seen[trial_code] > threshold_straight;
            if (decision ^ crossed) code = trial_code;
        end
        return code;
    endfunction

    // REFERENCE PHASE TABLE
    function automatic bit [10:0] expected_phases(int at);
        bit z, r, pc, p1, p2, t, s, c, p, st, d;
        int position;
        if (at < DONE_TICK + 1) begin
            z  = 1;
            r  = at >= 60;
            pc = (at >= 21 && at < 29) || (at >= 70 && at < 72);
            p1 = at >= 73 && at < 85;
            p2 = at >= 87 && at < 98;
            t  = at < 99;
            c  = at < 100;
            s  = at >= 101;
            p  = at >= 150;
            st = at >= 109 && at < 189 && (at - 109) % 8 == 7;
            d  = at >= DONE_TICK;
        end else begin
            position = (36 + at - (DONE_TICK + 1)) % LINE_TICKS;
            z  = position >= 18 && position < 36;
            r  = !(position == 34);
            pc = position >= 2 && position < 4;
            p1 = position >= 5 && position < 17;
            p2 = position >= 19 && position < 30;
            t  = position >= 3 && position < 31;
            c  = position >= 1 && position < 32;
            s  = position >= 33;
            p  = 1;
            st = 0;
            d  = 1;
        end
        return {z, r, pc, p1, p2, t, s, c, p, st, d};
    endfunction

    // UNKNOWN OUTPUTS
    // Every output is checked at both clock edges and at any change once reset has first been asserted.
    always @(outputs or posedge clk or negedge clk) begin
        #0.5;
        if (reset_seen && $isunknown(outputs)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t: outputs %b", $time, outputs);
        end
    end

    // SEARCH REFERENCE
    // Each pass is rebuilt from the trial code at each strobe and the decision held when it falls.
    int         strobes;
    logic [4:0] reference_code, trial, pass_straight, pass_crossed, kept_at_done;

    always @(posedge dut.strobe) begin
        int bit_index;
        bit_index = 4 - strobes % 5;
        if (dut.dac !== (reference_code | 5'(1 << bit_index)))
            fail($sformatf("strobe %0d at code %0d, expected %0d", strobes, dut.dac, reference_code | (1 << bit_index)));
        if (dut.pol !== (strobes >= 5)) fail($sformatf("strobe %0d with pol %b", strobes, dut.pol));
        trial = dut.dac;
    end

    always @(negedge dut.strobe) if (counting && tick >= 0) begin
        if (dut.cmp ^ dut.pol) reference_code = trial;
        strobes++;
        if (strobes == 5) begin
            pass_straight = reference_code;
            reference_code = '0;
        end
        if (strobes == 10) pass_crossed = reference_code;
    end

    // CHECKS EACH TICK
    logic [10:0] previous;

    function automatic int changes(logic [10:0] later, logic [10:0] earlier);
        int count = 0;
        for (int i = 1; i < 11; i++) count += (later[i] !== earlier[i]);
        return count;
    endfunction

    always @(posedge clk) begin
        #1;
        if (counting && tick >= 0) begin
            if (dut.dac !== (dut.rst ? 5'd16 : trim))
                fail($sformatf("DAC at %0d with rst %b and trim %0d", dut.dac, dut.rst, trim));
            if (phase_bits !== expected_phases(tick))
                fail($sformatf("phases %b, expected %b", phase_bits, expected_phases(tick)));
            if (tick > 0 && changes(phase_bits, previous) > 1)
                fail($sformatf("more than one phase changed (%b to %b)", previous, phase_bits));
            if (tick > DONE_TICK && trim !== kept_at_done)
                fail($sformatf("trim moved from %0d to %0d after done", kept_at_done, trim));
            if (tick == DONE_TICK) kept_at_done = trim;
            previous = phase_bits;
        end
    end

    // RESET AND RELEASE
    task automatic assert_reset();
        @(negedge clk);
        rst_n = 1'b0;
        reset_seen = 1;
        counting = 0;
        tick = -1;
        #1;
        if (phase_bits !== 11'b10000101000 || trim !== 5'd16 || dut.dac !== 5'd16)
            fail($sformatf("reset state %b trim %0d dac %0d", phase_bits, trim, dut.dac));
    endtask

    task automatic release_reset();
        repeat (3) @(negedge clk);
        strobes = 0;
        reference_code = '0;
        pass_straight = 'x;
        pass_crossed = 'x;
        kept_at_done = 'x;
        previous = phase_bits;
        rst_n = 1'b1;
        counting = 1;
    endtask

    // ONE CALIBRATION
    // expected is the known kept code, or -1 where the case draws noise.
    real done_time_us;
    real calibrated_mv;

    task automatic calibrate(int expected);
        realtime released;
        release_reset();
        released = $realtime;
        fork
            wait (done === 1'b1);
            wait (tick == DONE_LIMIT);
        join_any
        disable fork;
        done_time_us = ($realtime - released) / 1000.0;
        if (done !== 1'b1) begin
            fail("no done within 40 us");
            return;
        end
        if (tick != DONE_TICK) fail($sformatf("done at tick %0d, expected %0d", tick, DONE_TICK));
        #2;
        calibrated_mv = 1e3 * difference;
        if (strobes != 10) fail($sformatf("%0d strobes in the search", strobes));
        if (trim !== 5'((pass_straight + pass_crossed + 1) >> 1))
            fail($sformatf("kept %0d from passes %0d and %0d", trim, pass_straight, pass_crossed));
        if (quiet && (pass_straight != reference_pass(0) || pass_crossed != reference_pass(1)))
            fail($sformatf("passes %0d and %0d, transfer gives %0d and %0d",
                           pass_straight, pass_crossed, reference_pass(0), reference_pass(1)));
        if (expected >= 0 && trim !== 5'(expected)) fail($sformatf("kept %0d, expected %0d", trim, expected));
    endtask

    // READ CYCLES
    // Edges are timed in ticks over two whole lines after done.
    task automatic measure_lines();
        int zero_off = -1, share_on = -1, line_start = -1, window_ticks = -1, read_ticks = -1, exposures = 0;
        logic [10:0] last;
        last = phase_bits;
        while (tick < DONE_TICK + 1 + 2 * LINE_TICKS + 40) begin
            @(posedge clk);
            #2;
            if (last[10] && !dut.zero) zero_off = tick;
            if (last[7] && !dut.rd1 && zero_off >= 0) begin
                if (tick - zero_off != EXPOSURE) fail($sformatf("exposure %0d ticks", tick - zero_off));
                exposures++;
                zero_off = -1;
            end
            if (last[4] && !dut.share) begin
                if (share_on >= 0) begin
                    window_ticks = tick - (share_on + 8);
                    if (window_ticks != EXPOSURE - 22) fail($sformatf("valid window %0d ticks", window_ticks));
                end
                if (line_start >= 0 && tick - line_start != LINE_TICKS)
                    fail($sformatf("line period %0d ticks", tick - line_start));
                line_start = tick;
            end
            if (!last[4] && dut.share) begin
                share_on = tick;
                if (line_start >= 0) begin
                    read_ticks = share_on + 8 - line_start;
                    if (read_ticks != 41) fail($sformatf("read cycle %0d ticks to a settled output", read_ticks));
                end
            end
            last = phase_bits;
        end
        if (line_start < 0 || share_on < 0 || window_ticks < 0 || read_ticks < 0 || exposures == 0)
            fail("no whole read cycle seen");
    endtask

    // SEQUENCE
    // Power-up in reset, a reset in the search, one in a read cycle, each followed by a calibration.
    initial begin
        int expected;
        if (!$value$plusargs("expected=%d", expected)) expected = -1;
        #1 rst_n = 1'b0;
        reset_seen = 1;

        calibrate(expected);
        $display("first calibration: passes %0d and %0d, kept %0d, %.4f mV, done after %.2f us",
                 pass_straight, pass_crossed, trim, calibrated_mv, done_time_us);

        assert_reset();
        calibrate(expected);
        measure_lines();

        assert_reset();
        release_reset();
        wait (tick == 120);
        assert_reset();
        if (done !== 1'b0) fail("done high after a reset in the search");
        calibrate(expected);

        wait (tick == DONE_TICK + 1 + LINE_TICKS - 36 + 7);
        if (!dut.rd1) fail("reset in a read cycle missed RD1");
        assert_reset();
        if (done !== 1'b0) fail("done high after a reset in a read cycle");
        calibrate(expected);
        measure_lines();

        $display("logic.failures = %0d", failures);
        $display("logic.unknown_outputs = %0d", unknown_outputs);
        $display("logic.done_time_us = %.3f", done_time_us);
        $display("logic.calibrated_offset_mv = %.4f", calibrated_mv);
        $finish;
    end

endmodule
