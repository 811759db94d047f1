`timescale 1ns / 1ps

module frames_tb;
    logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    logic pd, rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre;
    real iph = 0.0;
    real vref_o, vc, outr, outs;
    real list [0:63];
    integer count = 0, reads = 0, starts = 0;

    sequencer u_seq (.clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .rst(rst), .sh1r(sh1r),
                     .sh1s(sh1s), .sh2r(sh2r), .sh2s(sh2s), .st1(st1), .st2(st2), .pre(pre));
    clear_frame_model #(
`include "model_params.svh"
    ) u_model (.iph(iph), .pd(pd), .rst(rst), .sh1r(sh1r), .sh1s(sh1s), .sh2r(sh2r),
               .sh2s(sh2s), .st1(st1), .st2(st2), .pre(pre), .vref_o(vref_o), .vc(vc),
               .outr(outr), .outs(outs));

    always #25 clk = ~clk;               // 20 MHz

    initial begin : load
        string path;
        integer fd, got;
        real value;
        if (!$value$plusargs("iph=%s", path)) begin
            $display("error: no +iph=FILE");
            $fatal(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        while (!$feof(fd) && count < 64) begin
            got = $fscanf(fd, "%f\n", value);
            if (got != 1) begin
                $display("error: %s line %0d is not a number", path, count + 1);
                $fatal(1);
            end
            list[count] = value * 1e-9;
            count = count + 1;
        end
        $fclose(fd);
        if (count == 0) begin
            $display("error: %s holds no photocurrent", path);
            $fatal(1);
        end
        #200 rst_n = 1'b1;
        #810 en = 1'b1;
        // watchdog: every frame, its read and 30 us
        #((count + 1) * 100000 + 30000);
        $display("error: %0d reads of %0d frames by the end", reads, count);
        $fatal(1);
    end

    always @(posedge rst) begin
        if (starts < count) begin
            #500 iph = list[starts];
            starts = starts + 1;
        end else begin
            #500 iph = 0.0;
        end
    end

    integer pair = 0;
    always @(posedge st1) pair = 1;
    always @(posedge st2) pair = 2;

    always @(negedge st1 or negedge st2) begin
        reads = reads + 1;
        $display("read %0d %0d %.9f", reads, pair, outs - outr);
        if (reads == count) $finish;
    end
endmodule
