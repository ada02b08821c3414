// Real-number model of the satcol column around its own calibration logic.

`timescale 1ns/1ps

module satcol_model #(
    parameter int EXPOSURE  = 10000,          // passed to the logic
    parameter bit READ_PATH = 1               // photodiode and read chain present
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        photocurrent,          // amperes
    output real        difference,            // V(outp) - V(outn) in volts
    output logic [4:0] trim,
    output logic       done
);

    logic       zero, rs, rd1, rd2, top, share, rst, pol, strobe, cmp;
    logic [4:0] dac;
    real        offset;
    real        read;

    satcol_ctrl #(.EXPOSURE(EXPOSURE)) ctrl (
        .clk, .rst_n, .cmp, .zero, .rs, .rd1, .rd2, .top, .share, .rst, .pol, .strobe,
        .trim, .dac, .done
    );

    satcol_trim trim_dac (.dac, .rst, .top, .difference(offset));

    satcol_comparator comparator (.strobe, .pol, .difference, .cmp);

    // READ PATH
    // Calibration holds zero, so both samples see the shorted anode and the read adds nothing
    // to the offset. Benches of the calibration alone build the model without it.
    if (READ_PATH) begin : g_read
        real anode, anode_rd1, anode_rd2;

        satcol_photodiode photodiode (.photocurrent, .zero, .anode);

        always @(negedge rd1) anode_rd1 = anode;
        always @(negedge rd2) anode_rd2 = anode;

        satcol_read_chain chain (.anode_rd1, .anode_rd2, .difference(read));
    end else begin : g_dark
        assign read = 0.0;
    end

    assign difference = offset + (share ? read : 0.0);

endmodule
