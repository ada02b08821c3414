// Pixel follower, sample-and-hold and difference amplifier, from the two anode samples to the output.

`timescale 1ns/1ps

module satcol_read_chain (
    input  real anode_rd1,                    // volts at the end of RD1
    input  real anode_rd2,                    // volts at the end of RD2
    output real difference                    // V(outp) - V(outn) without the trim offset
);

    import satcol_parameters::*;

    localparam int TABLE = 64;

    int  follower_count;
    real follower_anode [TABLE];
    real follower_column [TABLE];
    int  amplifier_count;
    real amplifier_input [TABLE];             // column difference, RD1 minus RD2
    real amplifier_output [TABLE];            // less the output at zero input
    int  term_count;
    real term_anode [TABLE];                  // RD1 anode level
    real term_column [TABLE];                 // column volts added at that level
    logic loaded = 1'b0;

    // TABLE LOOK-UP
    // Linear between entries and along the end segments outside the table.
    function automatic real follower(input real volts);
        int k;
        k = 0;
        while (k < follower_count - 2 && volts > follower_anode[k + 1]) k++;
        return follower_column[k] + (follower_column[k + 1] - follower_column[k])
            * (volts - follower_anode[k]) / (follower_anode[k + 1] - follower_anode[k]);
    endfunction

    function automatic real amplifier(input real volts);
        int k;
        k = 0;
        while (k < amplifier_count - 2 && volts > amplifier_input[k + 1]) k++;
        return amplifier_output[k] + (amplifier_output[k + 1] - amplifier_output[k])
            * (volts - amplifier_input[k]) / (amplifier_input[k + 1] - amplifier_input[k]);
    endfunction

    // RD1 TERM
    // The column's step onto the precharged C1 at RD1 kicks the anode through the follower's gate,
    // and from about 0.1 to 5 nA the anode has not recovered when RD1 ends. Linear between entries
    // and held at the end entries outside the table, where the term fades.
    function automatic real rd1_term(input real volts);
        int k;
        if (volts <= term_anode[0]) return term_column[0];
        if (volts >= term_anode[term_count - 1]) return term_column[term_count - 1];
        k = 0;
        while (volts > term_anode[k + 1]) k++;
        return term_column[k] + (term_column[k + 1] - term_column[k])
            * (volts - term_anode[k]) / (term_anode[k + 1] - term_anode[k]);
    endfunction

    // PARAMETERS
    initial begin
        follower_count  = int'(get("follower_count"));
        amplifier_count = int'(get("amplifier_count"));
        term_count      = int'(get("rd1_term_count"));
        if (follower_count < 2 || follower_count > TABLE) begin
            $fatal(1, "read chain: %0d follower entries", follower_count);
        end
        if (amplifier_count < 2 || amplifier_count > TABLE) begin
            $fatal(1, "read chain: %0d amplifier entries", amplifier_count);
        end
        if (term_count < 2 || term_count > TABLE) begin
            $fatal(1, "read chain: %0d RD1 term entries", term_count);
        end
        for (int k = 0; k < follower_count; k++) begin
            follower_anode[k]  = entry("follower_anode", k);
            follower_column[k] = entry("follower_column", k);
        end
        for (int k = 0; k < amplifier_count; k++) begin
            amplifier_input[k]  = entry("amplifier_input", k);
            amplifier_output[k] = entry("amplifier_output", k);
        end
        for (int k = 0; k < term_count; k++) begin
            term_anode[k]  = entry("rd1_term_anode", k);
            term_column[k] = entry("rd1_term_v", k);
        end
        loaded = 1'b1;
    end

    // TRANSFER
    // RD1 column from the follower plus the RD1 term, less the RD2 column, through the amplifier
    always @(anode_rd1, anode_rd2, loaded) begin
        difference = loaded
            ? amplifier(follower(anode_rd1) + rd1_term(anode_rd1) - follower(anode_rd2)) : 0.0;
    end

endmodule
