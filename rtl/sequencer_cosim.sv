`timescale 1ns / 1ps

module sequencer_cosim #(
    parameter int LEAD = 10
) (
    input  logic [2:0] din,
    output logic [9:0] dout
);
    logic clk, rst_n, en;
    assign {en, rst_n, clk} = din;

    // lead copy: the bench's en and rst_n; the channel's copy sees them LEAD cycles later
    logic [LEAD-1:0] en_d = '0, rst_n_d = '0;
    always_ff @(posedge clk) begin
        en_d <= {en_d[LEAD-2:0], en};
        rst_n_d <= {rst_n_d[LEAD-2:0], rst_n};
    end

    logic [8:0] now, ahead;
    sequencer u_seq (
        .clk(clk), .rst_n(rst_n_d[LEAD-1]), .en(en_d[LEAD-1]),
        .pd(now[0]), .rst(now[1]), .sh1r(now[2]), .sh1s(now[3]), .sh2r(now[4]), .sh2s(now[5]),
        .st1(now[6]), .st2(now[7]), .pre(now[8])
    );
    sequencer u_lead (
        .clk(clk), .rst_n(rst_n), .en(en),
        .pd(ahead[0]), .rst(ahead[1]), .sh1r(ahead[2]), .sh1s(ahead[3]), .sh2r(ahead[4]),
        .sh2s(ahead[5]), .st1(ahead[6]), .st2(ahead[7]), .pre(ahead[8])
    );

    // high from LEAD cycles before each change of the channel's outputs until that change
    assign dout = {ahead != now, now};
endmodule
