`timescale 1ns / 1ps

module reset_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b0;                          // low from time zero
    logic en = 1'b0;
    logic pd, rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre;
    wire [8:0] outputs = {pd, rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre};
    wire [3:0] unknown_now = $countbits(outputs, 1'bx, 1'bz);

    sequencer u_seq (.clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .rst(rst), .sh1r(sh1r),
                     .sh1s(sh1s), .sh2r(sh2r), .sh2s(sh2s), .st1(st1), .st2(st2), .pre(pre));

    always #25 clk = ~clk;                       // 20 MHz, first rising edge at 25 ns

    logic [8:0] ever_unknown = '0;               // bits ever X or Z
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
