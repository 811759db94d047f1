`timescale 1ns / 1ps

module logic_tb;
    localparam int WAKE = 100;                   // cycles of the wake-up state
    localparam int FRAME = 2000;                 // cycles of a frame
    localparam int FRAMES_A = 6;                 // frames before the power-down (the last one cut)
    localparam int FRAMES_B = 8;                 // frames after the second wake-up (the last one cut)
    localparam int CUT_CYCLE = 1500;             // cycle of the last frame at which each part ends
    localparam int OFF_NS = 20000;               // en low for 20 us
    localparam int NFRAMES = FRAMES_A + FRAMES_B;
    localparam int READS_PLANNED = (FRAMES_A - 1) + (FRAMES_B - 1);
    localparam real FULL = 1.2e-9;               // full-scale photocurrent (A)
    localparam real SPACING = 20e-12;            // least difference from the two frames before (A)
    localparam real TOL = 1e-3;                  // reading tolerance (V)
    localparam real WINDOW = 90e-6;              // SHkR to SHkS falling (s)

    logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    logic pd, rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre;
    real iph = 0.0;
    real vref_o, vc, outr, outs;

    sequencer u_seq (.clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .rst(rst), .sh1r(sh1r),
                     .sh1s(sh1s), .sh2r(sh2r), .sh2s(sh2s), .st1(st1), .st2(st2), .pre(pre));
    clear_frame_model u_model (.iph(iph), .pd(pd), .rst(rst), .sh1r(sh1r), .sh1s(sh1s),
                               .sh2r(sh2r), .sh2s(sh2s), .st1(st1), .st2(st2), .pre(pre),
                               .vref_o(vref_o), .vc(vc), .outr(outr), .outs(outs));

    always #25 clk = ~clk;                       // 20 MHz

    integer failures = 0, reads_checked = 0, reads_seen = 0;

    function automatic real absr(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    task automatic fail(input string rule, input string what);
        failures = failures + 1;
        $display("FAIL t=%0.3f us %s: %s", $realtime / 1000.0, rule, what);
    endtask

    // photocurrents
    real cur [0:NFRAMES];
    integer seed = 7;
    integer started = 0;                         // frames started (RST rising), all parts together

    initial begin : currents
        integer i;
        real x;
        void'($value$plusargs("seed=%d", seed));
        $display("# seed %0d", seed);
        cur[0] = 0.0;
        cur[1] = FULL;
        for (i = 2; i <= NFRAMES; i = i + 1) begin
            x = 1e-15 * $dist_uniform(seed, 0, 1200000);
            while ((absr(x - cur[i - 1]) < SPACING) || (absr(x - cur[i - 2]) < SPACING))
                x = 1e-15 * $dist_uniform(seed, 0, 1200000);
            cur[i] = x;
        end
    end

    always @(posedge rst) begin : set_current
        integer k;
        k = started;
        started = started + 1;
        #500 iph = (k <= NFRAMES) ? cur[k] : 0.0;
    end

    // the bench's own cycle count, the reference for 'timing'
    logic en_seen = 1'b0, rst_n_seen = 1'b0;     // en and rst_n at the last rising clock edge
    always @(posedge clk) begin
        en_seen = en;
        rst_n_seen = rst_n;
    end

    integer k_ref = -1;                          // cycles since PD fell (-1: power-down)
    integer f_ref = 0, c_ref = 0;                // frame since the wake-up (0: wake-up) and cycle

    function automatic logic [8:0] expected(input integer k);
        integer m, f, c;
        logic r, shr, shs, rd, st;
        if (k < 0) return 9'b1_0000_0000;
        if (k < WAKE) return 9'b0_1111_1001;     // {pd, rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre}
        m = k - WAKE;
        f = m / FRAME + 1;
        c = m % FRAME;
        r = (c < 40);
        shr = (c < 100);
        shs = (c < 1900);
        rd = (f >= 2) && (c >= 999) && (c < 1021);
        st = (f >= 2) && (c >= 1000) && (c < 1020);
        if (f % 2 == 1) return {1'b0, r, shr, shs, 1'b0, 1'b0, 1'b0, st, !rd};
        return {1'b0, r, 1'b0, 1'b0, shr, shs, st, 1'b0, !rd};
    endfunction

    // the tracker
    localparam int P_OFF = 0, P_WAKE = 1, P_RUN = 2;
    integer phase = P_OFF;
    integer wpair = 0;                           // the pair being written (0: none)
    integer seg_frame = 0;                       // frame since the wake-up, as the outputs show it
    integer wframe = -1;                         // the frame being written (index into cur)
    logic read_done = 1'b0;                      // the frame being written has had its read
    integer held [1:2];                          // frame whole on each pair (-1: none)
    logic rst_fell = 1'b0, shr_fell = 1'b0;      // in the frame being written
    logic [8:0] prev = 9'b1_0000_0000;

    initial begin
        held[1] = -1;
        held[2] = -1;
    end

    function automatic string name_of(input integer i);      // output i of {pd, rst, ..., pre}
        case (i)
            0: return "pd";
            1: return "rst";
            2: return "sh1r";
            3: return "sh1s";
            4: return "sh2r";
            5: return "sh2s";
            6: return "st1";
            7: return "st2";
            default: return "pre";
        endcase
    endfunction

    always @(negedge clk) begin : each_cycle
        logic [8:0] now, exp;
        logic p_rst, p_shr [1:2], p_shs [1:2], n_shr [1:2], n_shs [1:2];
        integer i, k, j;
        now = {pd, rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre};

        // the reference: cycles counted from the edge that sampled en high
        if (!rst_n_seen || !en_seen || !rst_n) k_ref = -1;
        else k_ref = k_ref + 1;
        f_ref = (k_ref < WAKE) ? 0 : (k_ref - WAKE) / FRAME + 1;
        c_ref = (k_ref < WAKE) ? k_ref : (k_ref - WAKE) % FRAME;
        exp = expected(k_ref);

        if ($isunknown(now)) begin
            fail("unknown", $sformatf("outputs %b", now));
        end else begin
            for (i = 0; i < 9; i = i + 1)
                if (now[8 - i] !== exp[8 - i])
                    fail("timing", $sformatf("%s = %b, expected %b (frame %0d, cycle %0d)",
                                             name_of(i), now[8 - i], exp[8 - i], f_ref, c_ref));

            // rules that need no history
            if (pd && (now[7:0] != 8'b0))
                fail("power_down", $sformatf("PD high with outputs %b", now));
            if (pre && (st1 || st2))
                fail("pre_with_st", $sformatf("PRE high with ST1 = %b, ST2 = %b", st1, st2));
            if (((st1 && !prev[2]) || (st2 && !prev[1])) && prev[0])
                fail("pre_with_st", "ST rose on the edge that PRE fell");
            if (((!st1 && prev[2]) || (!st2 && prev[1])) && pre)
                fail("pre_with_st", "PRE rose on the edge that ST fell");
            if (st1 && (sh1r || sh1s || wpair == 1))
                fail("st_written", $sformatf("ST1 high while pair 1 is written (SH1R %b, SH1S %b)", sh1r, sh1s));
            if (st2 && (sh2r || sh2s || wpair == 2))
                fail("st_written", $sformatf("ST2 high while pair 2 is written (SH2R %b, SH2S %b)", sh2r, sh2s));
            if ((st1 || st2) && !pd && seg_frame <= 1)
                fail("st_first", $sformatf("ST high in the %s", (phase == P_WAKE) ? "wake-up" : "first frame after the wake-up"));

            // the tracker, from the last cycle's outputs to this one's
            p_rst = prev[7];
            p_shr[1] = prev[6]; p_shs[1] = prev[5]; p_shr[2] = prev[4]; p_shs[2] = prev[3];
            n_shr[1] = sh1r; n_shs[1] = sh1s; n_shr[2] = sh2r; n_shs[2] = sh2s;
            if (pd) begin
                phase = P_OFF;
                wpair = 0;
                seg_frame = 0;
                held[1] = -1;
                held[2] = -1;
            end else if (phase == P_OFF) begin
                phase = P_WAKE;
                seg_frame = 0;
                wframe = started - 1;
                if (now != 9'b0_1111_1001)
                    fail("wake", $sformatf("PD fell with outputs %b, not RST, PRE and the SH lines high", now));
            end else if (phase == P_WAKE) begin
                if (p_shr[2] && !sh2r) begin
                    // the wake-up's end: frame 1, on pair 1
                    if (sh2s || !sh1r || !sh1s || !rst || !pre)
                        fail("wake", $sformatf("wake-up ends with outputs %b, not on pair 1", now));
                    phase = P_RUN;
                    wpair = 1;
                    seg_frame = 1;
                    read_done = 1'b0;
                    rst_fell = 1'b0;
                    shr_fell = 1'b0;
                    held[1] = -1;
                end else if (now != 9'b0_1111_1001) begin
                    fail("wake", $sformatf("outputs %b in the wake-up", now));
                end
            end else begin
                if (rst && !p_rst) begin
                    // a frame's start
                    j = (sh1r && !p_shr[1]) ? 1 : (sh2r && !p_shr[2]) ? 2 : 0;
                    if (j == 0 || p_shs[j] || !n_shs[j] || n_shr[3 - j] || n_shs[3 - j])
                        fail("sh_order", $sformatf("RST rose with SH lines %b, not one pair's SHkR and SHkS", now[6:3]));
                    if (j != 0 && j == wpair)
                        fail("alternation", $sformatf("frame %0d writes pair %0d again", seg_frame + 1, j));
                    if (seg_frame >= 2 && !read_done)
                        fail("read_count", $sformatf("frame %0d had no read", seg_frame));
                    wpair = (j == 0) ? 3 - wpair : j;
                    seg_frame = seg_frame + 1;
                    wframe = started - 1;
                    read_done = 1'b0;
                    rst_fell = 1'b0;
                    shr_fell = 1'b0;
                    held[wpair] = -1;
                end else begin
                    for (j = 1; j <= 2; j = j + 1)
                        if ((n_shr[j] && !p_shr[j]) || (n_shs[j] && !p_shs[j]))
                            fail("sh_order", $sformatf("SH%0d rose without RST rising", j));
                end
                if (!rst && p_rst) begin
                    if (!n_shr[wpair] || !n_shs[wpair])
                        fail("sh_order", $sformatf("RST fell after SH%0dR or SH%0dS", wpair, wpair));
                    rst_fell = 1'b1;
                end
                for (j = 1; j <= 2; j = j + 1) begin
                    if (p_shr[j] && !n_shr[j]) begin
                        if (j != wpair)
                            fail("sh_order", $sformatf("SH%0dR fell in a frame that writes pair %0d", j, wpair));
                        else if (!rst_fell || !n_shs[j])
                            fail("sh_order", $sformatf("SH%0dR fell with RST %s and SH%0dS %b", j,
                                                       rst_fell ? "fallen" : "not fallen before", j, n_shs[j]));
                        shr_fell = 1'b1;
                    end
                    if (p_shs[j] && !n_shs[j]) begin
                        if (j != wpair)
                            fail("sh_order", $sformatf("SH%0dS fell in a frame that writes pair %0d", j, wpair));
                        else if (!shr_fell || p_shr[j])
                            fail("sh_order", $sformatf("SH%0dS fell before or with SH%0dR", j, j));
                        else
                            held[j] = wframe;        // pair j now holds this whole frame
                    end
                end
            end
        end
        prev = now;
    end

    // readings, at ST's falling edge
    real gain = 0.0, offset = 0.0, read_dark = 0.0, read_full = 0.0;
    logic have_dark = 1'b0, have_full = 1'b0, calibrated = 1'b0;

    task automatic reading(input integer j);
        real v, want, g_model;
        integer f, last;
        logic whole;
        v = outs - outr;
        if (pd || phase != P_RUN) return;        // not a read
        reads_seen = reads_seen + 1;
        if (read_done)
            fail("read_count", $sformatf("a second read in frame %0d after the wake-up", seg_frame));
        read_done = 1'b1;
        f = held[j];
        last = wframe - 1;                       // the last whole frame: the one to read
        if (f < 0) $display("# read %0d: pair %0d, holding no whole frame, %.6f V", reads_seen, j, v);
        else $display("# read %0d: pair %0d, frame %0d of the run, %.6f V", reads_seen, j, f + 1, v);
        // the last whole frame, not the pair being written
        whole = (j != wpair) && (f >= 0) && (f == last);
        if (j == wpair)
            fail("reading", $sformatf("pair %0d read while it is written", j));
        else if (f < 0)
            fail("reading", $sformatf("pair %0d holds no whole frame; the last whole frame is frame %0d of the run",
                                      j, last + 1));
        else if (f != last)
            fail("reading", $sformatf("pair %0d holds frame %0d of the run, not the last whole frame %0d",
                                      j, f + 1, last + 1));
        // calibration frames
        if (last <= 1) begin
            if (!whole) return;
            if (last == 0) begin
                read_dark = v;
                have_dark = 1'b1;
            end else begin
                read_full = v;
                have_full = 1'b1;
            end
            if (have_dark && have_full) begin
                offset = read_dark;
                gain = (read_full - read_dark) / FULL;
                g_model = u_model.G0_S * u_model.A1_S * WINDOW / u_model.C_INT;
                calibrated = 1'b1;
                $display("# calibration: offset %.6f V, gain %.6f V/nA (model's parameters: %.6f V/nA)",
                         offset, gain * 1e-9, g_model * 1e-9);
                if (absr(gain / g_model - 1.0) > 0.01)
                    fail("calibration", $sformatf("gain %.6f V/nA, the model's parameters give %.6f",
                                                  gain * 1e-9, g_model * 1e-9));
            end
            return;
        end
        // every other reading
        if (!calibrated) begin
            fail("reading", $sformatf("frame %0d of the run read with no calibration (its frames were not read)",
                                      last + 1));
            return;
        end
        want = offset + gain * cur[last];
        reads_checked = reads_checked + 1;
        $display("#   frame %0d of the run: %.4f nA, expected %.6f V, error %.3f mV", last + 1, cur[last] * 1e9,
                 want, 1e3 * (v - want));
        if (absr(v - want) > TOL)
            fail("reading", $sformatf("frame %0d of the run (%.4f nA) read %.6f V on pair %0d, expected %.6f V",
                                      last + 1, cur[last] * 1e9, v, j, want));
    endtask

    always @(negedge st1) reading(1);
    always @(negedge st2) reading(2);

    // the run
    task automatic finish_run;
        if (reads_seen != READS_PLANNED)
            fail("read_count", $sformatf("%0d reads, %0d planned", reads_seen, READS_PLANNED));
        if (reads_checked == 0)
            fail("reading", "no reading was checked");
        $display("reads_checked = %0d", reads_checked);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin : run
        #210 rst_n = 1'b1;
        #800 en = 1'b1;                          // 1.01 us: the first wake-up
        do @(negedge clk); while (!(f_ref == FRAMES_A && c_ref == CUT_CYCLE));
        en = 1'b0;                               // power-down in the last frame, after its read
        #OFF_NS en = 1'b1;                       // the second wake-up
        do @(negedge clk); while (!(f_ref == FRAMES_B && c_ref == CUT_CYCLE));
        finish_run;
    end

    initial begin : watchdog
        #((FRAMES_A + FRAMES_B + 2) * FRAME * 50 + OFF_NS);
        fail("timeout", "the run did not reach its end");
        finish_run;
    end
endmodule
