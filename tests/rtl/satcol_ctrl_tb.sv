// Self-checking testbench of satcol_ctrl: phase table, search, rounding and reset.

`timescale 1ns/1ps

module satcol_ctrl_tb;

    parameter int EXPOSURE = 30;
    localparam int LINE_TICKS = EXPOSURE + 19;
    localparam int DONE_TICK = 196;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       zero, rs, pre, rd1, rd2, top, share, rst, pol, strobe, done;
    logic [4:0] trim, dac;

    satcol_ctrl #(.EXPOSURE(EXPOSURE)) dut (.*);

    always #50 clk = ~clk;

    // COMPARATOR MODEL
    // The output difference is (crossing - dac) LSB, the comparator adds its own offset in LSB,
    // and the latch holds the decision until the next strobe.
    real crossing = 16.0;
    real offset = 0.0;

    always @(posedge strobe) begin
        real difference;
        difference = crossing - dac;
        #2 cmp = ((pol ? -difference : difference) + offset) > 0.0;
    end

    // TICK COUNT
    // Tick 0 is the first rising edge that samples rst_n high.
    int tick = -1;
    int failures = 0;
    int unknown_outputs = 0;
    bit counting = 0;

    always @(posedge clk) begin
        if (counting) tick <= tick + 1;
    end

    logic [10:0] phase_bits;
    assign phase_bits = {zero, rs, pre, rd1, rd2, top, share, rst, pol, strobe, done};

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

    function automatic int reference_code(real level, real shift);
        int straight = 0, crossed = 0;
        for (int code = 1; code < 32; code++) begin
            if ((level - code) + shift > 0.0) straight++;
            if (!((code - level) + shift > 0.0)) crossed++;
        end
        return (straight + crossed + 1) >> 1;
    endfunction

    function automatic int best_code(real level);
        int best = 0;
        for (int code = 1; code < 32; code++) begin
            if ((level - code) ** 2 < (level - best) ** 2) best = code;
        end
        return best;
    endfunction

    function automatic int changes(logic [10:0] later, logic [10:0] earlier);
        int count = 0;
        for (int i = 1; i < 11; i++) count += (later[i] !== earlier[i]);
        return count;
    endfunction

    // CHECKS EACH TICK
    logic [10:0] previous;
    bit       check_phases = 1;

    always @(posedge clk) begin
        #1;
        if (counting && tick >= 0) begin
            if (((^{phase_bits, trim, dac}) === 1'bx)) begin
                unknown_outputs++;
                $display("FAIL tick %0d: unknown output %b %b %b", tick, phase_bits, trim, dac);
            end

            // the short always stores its residue at code 16
            if (dac !== (rst ? 5'd16 : trim)) begin
                failures++;
                $display("FAIL tick %0d: DAC at %0d with rst %b and trim %0d", tick, dac, rst, trim);
            end
            if (check_phases && phase_bits !== expected_phases(tick)) begin
                failures++;
                $display("FAIL tick %0d: phases %b, expected %b", tick, phase_bits, expected_phases(tick));
            end
            if (tick > 0 && changes(phase_bits, previous) > 1) begin
                failures++;
                $display("FAIL tick %0d: more than one phase changed (%b to %b)", tick, previous, phase_bits);
            end
            previous = phase_bits;
        end
    end

    // RESET AND RELEASE
    task automatic hold_reset();
        @(negedge clk);
        rst_n = 1'b0;
        counting = 0;
        tick = -1;
        #1;
        if (((^{phase_bits, trim, dac}) === 1'bx)) begin
            unknown_outputs++;
            $display("FAIL: unknown output in reset %b %b %b", phase_bits, trim, dac);
        end
        if (phase_bits !== 11'b10000101000 || trim !== 5'd16 || dac !== 5'd16) begin
            failures++;
            $display("FAIL: reset state %b trim %0d dac %0d", phase_bits, trim, dac);
        end
        repeat (3) @(negedge clk);
        previous = phase_bits;
        rst_n = 1'b1;
        counting = 1;
    endtask

    task automatic calibrate(real level, real shift, int expected);
        crossing = level;
        offset = shift;
        hold_reset();
        wait (tick == DONE_TICK - 1);
        @(posedge clk);
        #1;
        if (done !== 1'b1) begin
            failures++;
            $display("FAIL: done not high at tick %0d", tick);
        end
        if (trim !== 5'(expected) || expected != reference_code(level, shift)) begin
            failures++;
            $display("FAIL: crossing %0.2f offset %0.2f kept %0d, expected %0d, reference %0d",
                     level, shift, trim, expected, reference_code(level, shift));
        end
    endtask

    // READ CYCLE MEASUREMENT
    // Edges are timed in ticks over two whole lines after done.
    task automatic measure_lines();
        int zero_off = -1, rd1_off = -1, share_off = -1, share_on = -1, line_start = -1;
        int exposure_ticks, window_ticks = -1, read_ticks = -1;
        logic [10:0] last;
        last = phase_bits;
        while (tick < DONE_TICK + 1 + 2 * LINE_TICKS + 40) begin
            @(posedge clk);
            #2;
            if (last[10] && !zero) zero_off = tick;
            if (last[7] && !rd1 && zero_off >= 0) rd1_off = tick;
            if (last[4] && !share) begin
                if (share_on >= 0) begin
                    window_ticks = tick - (share_on + 8);
                    if (window_ticks != EXPOSURE - 22) begin
                        failures++;
                        $display("FAIL: valid window %0d ticks, expected %0d", window_ticks, EXPOSURE - 22);
                    end
                end
                if (line_start >= 0 && tick - line_start != LINE_TICKS) begin
                    failures++;
                    $display("FAIL: line period %0d ticks, expected %0d", tick - line_start, LINE_TICKS);
                end
                line_start = tick;
            end
            if (!last[4] && share) share_on = tick;
            if (share_on >= 0 && tick >= share_on + 8 && share && (rst || top || pre || rd1 || rd2)) begin
                failures++;
                $display("FAIL tick %0d: amplifier left the hold state inside the valid window", tick);
            end
            if (rd1_off >= 0 && zero_off >= 0 && rd1_off > zero_off) begin
                exposure_ticks = rd1_off - zero_off;
                if (exposure_ticks != EXPOSURE) begin
                    failures++;
                    $display("FAIL: exposure %0d ticks, expected %0d", exposure_ticks, EXPOSURE);
                end
                zero_off = -1;
            end
            if (line_start >= 0 && share_on > line_start) begin
                read_ticks = share_on + 8 - line_start;
                if (read_ticks != 41) begin
                    failures++;
                    $display("FAIL: read cycle %0d ticks to a settled output", read_ticks);
                end
            end
            last = phase_bits;
        end
        if (line_start < 0 || share_on < 0 || window_ticks < 0) begin
            failures++;
            $display("FAIL: no read cycle seen");
        end
        $display("line period %0d ticks, read cycle %0d ticks, valid window %0d ticks",
                 LINE_TICKS, read_ticks, window_ticks);
    endtask

    // CASES
    real offset_list[5] = '{-1.5, -0.7, 0.0, 0.7, 1.5};

    initial begin
        real level, case_level, case_offset;
        int case_file, case_code, known_cases;
        string case_path, line;

        // known answers
        known_cases = 0;
        if (!$value$plusargs("cases=%s", case_path)) case_path = "tests/cases/logic_known_codes.txt";
        case_file = $fopen(case_path, "r");
        if (case_file == 0) begin
            $display("FAIL: case file %0s missing", case_path);
            $display("logic.failures = 1");
            $finish;
        end
        while (!$feof(case_file)) begin
            if ($fgets(line, case_file) == 0) break;
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%f %f %d", case_level, case_offset, case_code) != 3) begin
                failures++;
                $display("FAIL: garbled case line %0s", line);
                continue;
            end
            calibrate(case_level, case_offset, case_code);
            known_cases++;
        end
        $fclose(case_file);
        if (known_cases < 10) begin
            failures++;
            $display("FAIL: only %0d known cases read", known_cases);
        end

        // one code from the best over the range, comparator offset within 1.5 LSB
        check_phases = 0;
        for (level = 0.6; level < 30.5; level += 1.37) begin
            foreach (offset_list[i]) begin
                calibrate(level, offset_list[i], reference_code(level, offset_list[i]));
                if (trim > best_code(level) + 1 || trim + 1 < best_code(level)) begin
                    failures++;
                    $display("FAIL: crossing %0.2f offset %0.2f kept %0d, best %0d",
                             level, offset_list[i], trim, best_code(level));
                end
            end
        end
        check_phases = 1;

        // reset in the search, then in a read cycle
        crossing = 18.01;
        offset = 1.5;
        hold_reset();
        wait (tick == 120);
        hold_reset();
        wait (tick == DONE_TICK);
        #2;
        if (done !== 1'b1 || trim !== 5'd18) begin
            failures++;
            $display("FAIL: calibration after a reset in the search gave done %b trim %0d", done, trim);
        end
        measure_lines();
        @(negedge clk);
        counting = 0;
        rst_n = 1'b0;
        #1;
        if (done !== 1'b0) begin
            failures++;
            $display("FAIL: done not dropped by reset in a read cycle");
        end
        calibrate(18.01, -1.5, 18);

        $display("logic.failures = %0d", failures);
        $display("logic.unknown_outputs = %0d", unknown_outputs);
        if (failures == 0 && unknown_outputs == 0) $display("PASS");
        $finish;
    end

endmodule
