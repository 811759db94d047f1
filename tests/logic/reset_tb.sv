// reset_tb: the Icarus reset test of the sequencer (rtl/sequencer.sv); tests/logic/run.py runs it.
//
// rst_n is low from time zero by its declaration's initialiser (no initial block races to set it),
// with en low and the clock's first rising edge at 25 ns. Every output bit is checked for X or Z:
//   - at time zero, once at #0 (after the time-zero active events) and once in the postponed region
//     ($strobe of the count of unknown bits, printed as 'reset_strobe_t0 = N');
//   - on every change of the output vector (the value after the change);
//   - at every clock edge, rising and falling (the value before the edge's updates);
// rst_n rises after 10 cycles, en 5 cycles later, and the run goes on for 4500 cycles (the wake-up,
// two frames and a read); then rst_n falls again between two edges, mid-frame, and the run ends 20
// cycles later. It prints 'reset_unknowns = N', N the number of output bits (0 to 9) that were ever
// X or Z, and 'reset_checks = N'. The outputs must have left the power-down state after en rose (PD
// low and a read): if not, the test ran nothing and says so as an error.
//
// With the RTL before commit 7f12208 (no rst_n gate on the outputs: they are flip-flops whose
// asynchronous reset acts only on an edge of rst_n, and none comes at time zero), this test printed
// reset_unknowns = 9: every output X from time zero to the first rising clock edge at 25 ns.
`timescale 1ns / 1ps

module reset_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b0;                          // asserted from time zero by the initialiser
    logic en = 1'b0;
    logic pd, rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre;
    wire [8:0] outputs = {pd, rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre};
    wire [3:0] unknown_now = $countbits(outputs, 1'bx, 1'bz);

    sequencer u_seq (.clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .rst(rst), .sh1r(sh1r),
                     .sh1s(sh1s), .sh2r(sh2r), .sh2s(sh2s), .st1(st1), .st2(st2), .pre(pre));

    always #25 clk = ~clk;                       // 20 MHz, first rising edge at 25 ns

    logic [8:0] ever_unknown = '0;               // output bits that were X or Z at some check
    integer checks = 0;

    function automatic string name_of(input integer i);      // bit i of the output vector
        case (i)
            8: return "pd";
            7: return "rst";
            6: return "sh1r";
            5: return "sh1s";
            4: return "sh2r";
            3: return "sh2s";
            2: return "st1";
            1: return "st2";
            default: return "pre";
        endcase
    endfunction

    task automatic check(input string where);
        integer i;
        checks = checks + 1;
        for (i = 0; i < 9; i = i + 1)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                if (!ever_unknown[i])
                    $display("UNKNOWN t=%0.3f ns %s = %b (%s)", $realtime, name_of(i), outputs[i], where);
                ever_unknown[i] = 1'b1;
            end
    endtask

    initial begin : time_zero
        #0 check("time 0, #0");
        $strobe("reset_strobe_t0 = %0d", unknown_now);
    end

    always @(outputs) check("output change");
    always @(posedge clk) check("rising clock edge");
    always @(negedge clk) check("falling clock edge");

    logic pd_fell = 1'b0, st_rose = 1'b0;
    always @(negedge pd) if ($time > 0) pd_fell = 1'b1;
    always @(posedge st1 or posedge st2) st_rose = 1'b1;

    initial begin : run
        repeat (10) @(negedge clk);
        #10 rst_n = 1'b1;                        // between edges
        repeat (5) @(negedge clk);
        #10 en = 1'b1;
        repeat (4500) @(posedge clk);
        #10 rst_n = 1'b0;                        // reset again, mid-frame, between edges
        repeat (20) @(posedge clk);
        if (!pd_fell || !st_rose)
            $display("error: reset_tb: the sequencer never %s after en rose; the test checked nothing in run",
                     !pd_fell ? "left power-down" : "read");
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(ever_unknown));
        $finish;
    end
endmodule
