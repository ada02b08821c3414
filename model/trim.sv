// Column offset against the trim DAC code, as the transistor DC benches measure it.

`timescale 1ns/1ps

module satcol_trim (
    input  logic [4:0] dac,                   // DAC drive from the logic
    input  logic       rst,                   // output short closed
    input  logic       top,                   // top plates on V_CMI
    output real        difference             // V(outp) - V(outn) in volts
);

    real offset [32];                         // amplify phase, code by code
    real reset_low, reset_middle, reset_high; // across the short at codes 0, 16 and 31
    real sampled_noise;                       // rms, frozen when top opens
    real stored;
    int  seed;

    // Neighbouring seeds would start the generator on nearly equal values, so the plusarg is
    // mixed first.
    function automatic int scramble(logic [31:0] value);
        repeat (3) begin
            value ^= value << 13;
            value ^= value >> 17;
            value ^= value << 5;
        end
        return int'(value);
    endfunction

    initial begin
        for (int code = 0; code < 32; code++) offset[code] = satcol_parameters::entry("trim_offset", code);
        reset_low     = satcol_parameters::entry("trim_reset_term", 0);
        reset_middle  = satcol_parameters::entry("trim_reset_term", 16);
        reset_high    = satcol_parameters::entry("trim_reset_term", 31);
        sampled_noise = satcol_parameters::get("sampled_noise");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model: no +seed=N given");
        seed = scramble(seed ^ 32'h6a09e667);
        stored = 0.0;
    end

    // RESET-PHASE TERM
    // Measured at three codes only, so it is taken as straight between them.
    function automatic real reset_term(int code);
        if (code <= 16) return reset_low + (reset_middle - reset_low) * code / 16.0;
        return reset_middle + (reset_high - reset_middle) * (code - 16) / 15.0;
    endfunction

    // STORED RESIDUE
    // The voltage across the short, at the code the DAC has then, stays on C_F when the top plates
    // open, with the noise of the read that the hold and feedback capacitors have just sampled.
    always @(negedge top) begin
        stored = reset_term(dac) + sampled_noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    end

    assign difference = rst ? reset_term(dac) : offset[dac] + stored;

endmodule
