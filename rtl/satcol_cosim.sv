// d_cosim wrapper of satcol_ctrl for ngspice.

`timescale 1ns/1ps

// Bit order, most significant first as ngspice lists the nodes of a vector port:
//   din  = {rst_n, clk, cmp}
//   dout = {zero, rs, pre, rd1, rd2, top, share, rst, pol, strobe, dac[4:0], trim[4:0], done}
// so a bridge line [rst_n clk cmp] and [zero rs pre rd1 rd2 top share rst pol strobe d4 .. d0 t4 .. t0 done]
// follows the phase_driver's own input order.
module satcol_cosim #(
    parameter int EXPOSURE = 10000
) (
    input  logic [2:0]  din,
    output logic [20:0] dout
);

    satcol_ctrl #(.EXPOSURE(EXPOSURE)) ctrl (
        .clk    (din[1]),
        .rst_n  (din[2]),
        .cmp    (din[0]),
        .zero   (dout[20]),
        .rs     (dout[19]),
        .pre    (dout[18]),
        .rd1    (dout[17]),
        .rd2    (dout[16]),
        .top    (dout[15]),
        .share  (dout[14]),
        .rst    (dout[13]),
        .pol    (dout[12]),
        .strobe (dout[11]),
        .dac    (dout[10:6]),
        .trim   (dout[5:1]),
        .done   (dout[0])
    );

endmodule
