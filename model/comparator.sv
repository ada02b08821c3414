// Crossbar and StrongARM comparator with the noise of one decision.

`timescale 1ns/1ps

module satcol_comparator (
    input  logic strobe,
    input  logic pol,                         // crossbar crossed
    input  real  difference,                  // V(outp) - V(outn) in volts
    output logic cmp
);

    real threshold_straight;                  // difference where cmp flips, pol low
    real threshold_crossed;                   // the same with pol high
    real input_noise;                         // comparator, rms at its inputs
    real output_noise;                        // OTA output, rms at each strobe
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
        threshold_straight = satcol_parameters::get("threshold_straight");
        threshold_crossed  = satcol_parameters::get("threshold_crossed");
        input_noise        = satcol_parameters::get("comparator_noise");
        output_noise       = satcol_parameters::get("ota_noise");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model: no +seed=N given");
        seed = scramble(seed ^ 32'hbb67ae85);
        cmp  = 1'b0;
    end

    // DECISION
    // Crossed, the crossbar swaps the inputs, so cmp is 1 below the crossed threshold. Both noises
    // are drawn afresh at each strobe, and the latch holds cmp until the next one.
    always @(posedge strobe) begin
        real seen;
        seen = difference
             + output_noise * $dist_normal(seed, 0, 1000000) / 1.0e6
             + input_noise  * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (pol) cmp <= #1 (seen < threshold_crossed);
        else     cmp <= #1 (seen > threshold_straight);
    end

endmodule
