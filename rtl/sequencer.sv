`timescale 1ns / 1ps

module sequencer #(
    parameter int FRAME_CYCLES = 2000,
    parameter int WAKE_CYCLES = 100,
    parameter int RST_END = 40,
    parameter int SHR_END = 100,
    parameter int SHS_END = 1900,
    parameter int PRE_FALL = 999,
    parameter int ST_RISE = 1000,
    parameter int ST_FALL = 1020,
    parameter int PRE_RISE = 1021
) (
    input  logic clk,
    input  logic rst_n,     // async reset, active low
    input  logic en,        // channel enable
    output logic pd,
    output logic rst,
    output logic sh1r,
    output logic sh1s,
    output logic sh2r,
    output logic sh2s,
    output logic st1,
    output logic st2,
    output logic pre
);
    // registered outputs
    logic pd_q, rst_q, sh1r_q, sh1s_q, sh2r_q, sh2s_q, st1_q, st2_q, pre_q;

    typedef enum logic [1:0] {S_OFF, S_WAKE, S_RUN} state_t;

    state_t state;
    logic [10:0] cycle;     // cycle of wake-up or frame
    logic pair2;            // writing pair 2
    logic have_frame;       // other pair holds a frame

    // next state
    state_t n_state;
    logic [10:0] n_cycle;
    logic n_pair2, n_have;
    always_comb begin
        n_state = state;
        n_cycle = cycle + 11'd1;
        n_pair2 = pair2;
        n_have = have_frame;
        if (!en) begin
            n_state = S_OFF;
            n_cycle = '0;
            n_pair2 = 1'b0;
            n_have = 1'b0;
        end else if (state == S_OFF) begin
            n_state = S_WAKE;
            n_cycle = '0;
        end else if (state == S_WAKE && cycle == 11'(WAKE_CYCLES - 1)) begin
            n_state = S_RUN;
            n_cycle = '0;
            n_pair2 = 1'b0;
        end else if (state == S_RUN && cycle == 11'(FRAME_CYCLES - 1)) begin
            n_cycle = '0;
            n_pair2 = ~pair2;
            n_have = 1'b1;
        end
    end

    // next outputs
    logic n_rst, n_shr, n_shs, n_read, n_st, n_wake, n_run;
    always_comb begin
        n_wake = (n_state == S_WAKE);
        n_run = (n_state == S_RUN);
        n_rst = n_run && (n_cycle < 11'(RST_END));
        n_shr = n_run && (n_cycle < 11'(SHR_END));
        n_shs = n_run && (n_cycle < 11'(SHS_END));
        n_read = n_run && n_have && (n_cycle >= 11'(PRE_FALL)) && (n_cycle < 11'(PRE_RISE));
        n_st = n_run && n_have && (n_cycle >= 11'(ST_RISE)) && (n_cycle < 11'(ST_FALL));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_OFF;
            cycle <= '0;
            pair2 <= 1'b0;
            have_frame <= 1'b0;
            {pd_q, rst_q, sh1r_q, sh1s_q, sh2r_q, sh2s_q, st1_q, st2_q, pre_q} <= 9'b1_0000_0000;
        end else begin
            state <= n_state;
            cycle <= n_cycle;
            pair2 <= n_pair2;
            have_frame <= n_have;
            pd_q <= (n_state == S_OFF);
            rst_q <= n_wake || n_rst;
            sh1r_q <= n_wake || (n_shr && !n_pair2);
            sh1s_q <= n_wake || (n_shs && !n_pair2);
            sh2r_q <= n_wake || (n_shr && n_pair2);
            sh2s_q <= n_wake || (n_shs && n_pair2);
            // read the other pair
            st1_q <= n_st && n_pair2;
            st2_q <= n_st && !n_pair2;
            pre_q <= n_wake || (n_run && !n_read);
        end
    end

    // power-down from time zero while rst_n is low
    assign pd = pd_q | ~rst_n;
    assign {rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre} =
        {rst_q, sh1r_q, sh1s_q, sh2r_q, sh2s_q, st1_q, st2_q, pre_q} & {8{rst_n}};
endmodule
