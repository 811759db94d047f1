// clear-frame sequencer: drives the readout channel's switches for integration-while-read CDS.
//
// Clock 20 MHz, one frame = 2000 cycles = 100 us. Frame F writes pair k (1, 2, 1, ...), and pair k
// is read during frame F + 1 (architecture, "Frame timing"):
//   cycle 0        RST, SHkR and SHkS rise: pair k tracks VC, which sits at VREF in reset
//   cycle 40       RST falls: the reset level (with its kT/C charge) is frozen on Cint
//   cycle 100      SHkR falls: reset sample, 3 us after RST falls
//   cycle 1900     SHkS falls: signal sample; integration window 90.0 us
//   cycle 999      PRE falls; ST of the other pair high for cycles 1000 to 1019; PRE rises at 1021
// Wake-up: when en rises, PD falls, and RST, PRE and all four SH lines stay high for 100 cycles
// (5 us) so every hold cap tracks the reset level; frame 1 then starts on pair 1. Frame 1 has no
// read (nothing valid is held yet). In power-down PD is high and every other output is low.
// Every output is a flip-flop, so no output glitches in run. While rst_n is low the outputs are
// forced to the power-down state by one gate each, so they are known from time zero, before any
// clock edge (a flip-flop's asynchronous reset acts only on an edge of rst_n, and none may come
// at time zero).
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
    input  logic rst_n,     // asynchronous reset, low = reset (power-down state)
    input  logic en,        // channel enable; low = power-down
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
    // Registered outputs; the ports are these, gated by rst_n (see the end of the module).
    logic pd_q, rst_q, sh1r_q, sh1s_q, sh2r_q, sh2s_q, st1_q, st2_q, pre_q;

    typedef enum logic [1:0] {S_OFF, S_WAKE, S_RUN} state_t;

    state_t state;
    logic [10:0] cycle;     // cycle within the wake-up state or the frame
    logic pair2;            // the frame being written uses pair 2 (else pair 1)
    logic have_frame;       // a whole frame is held on the other pair, so it may be read

    // The state of the coming cycle; the outputs below are decoded from it and registered.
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
            // The pair read is the one not being written: it holds the last whole frame.
            st1_q <= n_st && n_pair2;
            st2_q <= n_st && !n_pair2;
            pre_q <= n_wake || (n_run && !n_read);
        end
    end

    // Reset asserted: the power-down state at once (PD high, every switch open), known from time
    // zero whatever the flip-flops hold.
    assign pd = pd_q | ~rst_n;
    assign {rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre} =
        {rst_q, sh1r_q, sh1s_q, sh2r_q, sh2s_q, st1_q, st2_q, pre_q} & {8{rst_n}};
endmodule
