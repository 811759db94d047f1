// The sequencer as ngspice's d_cosim sees it: one input vector and one output vector (the
// Verilator wrapper reorders single ports, so both co-simulators get the same two vectors).
//   din  = {en, rst_n, clk}
//   dout = {pre, st2, st1, sh2s, sh2r, sh1s, sh1r, rst, pd}
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [2:0] din,
    output logic [8:0] dout
);
    sequencer u_seq (
        .clk  (din[0]),
        .rst_n(din[1]),
        .en   (din[2]),
        .pd   (dout[0]),
        .rst  (dout[1]),
        .sh1r (dout[2]),
        .sh1s (dout[3]),
        .sh2r (dout[4]),
        .sh2s (dout[5]),
        .st1  (dout[6]),
        .st2  (dout[7]),
        .pre  (dout[8])
    );
endmodule
