// d_cosim wrapper of satcol_ctrl for ngspice.

`timescale 1ns/1ps

// Bit order, most significant first as ngspice lists the nodes of a vector port:
//   din  = {rst_n, clk, cmp}
//   dout = {zero, rs, rd1, rd2, top, share, rst, pol, strobe, trim[4:0], done}
// so a bridge line [rst_n clk cmp] and [zero rs rd1 rd2 top share rst pol strobe t4 t3 t2 t1 t0 done]
// follows the phase_driver's own input order.
module satcol_cosim #(
    parameter int EXPOSURE = 10000
) (
    input  logic [2:0]  din,
    output logic [14:0] dout
);

    satcol_ctrl #(.EXPOSURE(EXPOSURE)) ctrl (
        .clk    (din[1]),
        .rst_n  (din[2]),
        .cmp    (din[0]),
        .zero   (dout[14]),
        .rs     (dout[13]),
        .rd1    (dout[12]),
        .rd2    (dout[11]),
        .top    (dout[10]),
        .share  (dout[9]),
        .rst    (dout[8]),
        .pol    (dout[7]),
        .strobe (dout[6]),
        .trim   (dout[5:1]),
        .done   (dout[0])
    );

endmodule
