`timescale 1ns / 1ps

module clear_frame_model #(
    parameter real VREF = 0.282053,          // ramp: VREF (V)
    parameter real V_OFF = -2.8667e-05,      // ramp: VC - VREF at the dark reset sample (V)
    parameter real C_INT = 150.10e-15,       // ramp: Cint,eff of the 1.2 nA frame (F)
    parameter real I_LEAK = 0.517e-12,       // ramp: dark ramp as a current (A)
    parameter real T_LAG = 226.7e-9,         // ramp: delay after RST falls (s)
    parameter real VC_MAX = 1.46879,         // ramp: VC's clip (V)
    parameter real V_TRIP = 0.10062,         // eclipse: VC - VREF at the trip (V)
    parameter real INJ_R = 4.9568e-05,       // readpath: reset injection (V)
    parameter real INJ_S = 0.00161775,       // readpath: signal injection (V)
    parameter real G0_R = 0.985299,          // readpath: reset read gain at h = 0
    parameter real G1_R = -7.8223e-04,       // readpath: its slope in h (1/V)
    parameter real G0_S = 0.98398,           // readpath: signal read gain at h = 0
    parameter real G1_S = 3.8985e-04,        // readpath: its slope in h (1/V)
    parameter real A0_R = 6.8950e-04,        // readpath: follower R offset (V)
    parameter real A1_R = 0.999551,          // readpath: follower R slope
    parameter real A2_R = 0.0051964,         // readpath: follower R second order (1/V)
    parameter real A3_R = -0.00197417,       // readpath: follower R third order (1/V^2)
    parameter real A0_S = 6.8980e-04,        // readpath: follower S offset (V)
    parameter real A1_S = 0.999544,          // readpath: follower S slope
    parameter real A2_S = 0.00522815,        // readpath: follower S second order (1/V)
    parameter real A3_S = -0.00200647,       // readpath: follower S third order (1/V^2)
    parameter real READ_NOISE = 202.4e-6,    // noise: OUTS - OUTR (V rms)
    parameter integer NOISE_SEED = 0         // > 0: seeded read noise
) (
    input  real  iph,                    // photocurrent out of IN (A)
    input  logic pd, rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre,
    output real  vref_o,                 // VREF pin (V)
    output real  vc,                     // CTIA output (V)
    output real  outr,                   // reset column line (V)
    output real  outs                    // signal column line (V)
);
    real q;                              // charge on Cint (C)
    realtime t_last;                     // last update of q (ns)
    realtime t_start;                    // ramp start (ns)
    real i_now;                          // photocurrent since t_last (A)
    real cr [1:2];                       // held reset samples h (V above VREF)
    real cs [1:2];                       // held signal samples h (V above VREF)
    real wr, ws;                         // follower inputs w (V above VREF)
    real noise;                          // read noise (V)
    integer seed;

    function automatic real follower(input real w, input real a0, input real a1, input real a2,
                                     input real a3);
        follower = VREF + a0 + a1 * w + a2 * w * w + a3 * w * w * w;
    endfunction

    function automatic real read_gain(input real h, input real g0, input real g1);
        read_gain = (g0 + g1 * h) * h;
    endfunction

    // vc with its clip
    function automatic real vc_of(input real charge);
        real v;
        v = VREF + V_OFF + charge / C_INT;
        vc_of = (v > VC_MAX) ? VC_MAX : v;
    endfunction

    // charge up to now
    task automatic integrate;
        realtime from;
        from = (t_last > t_start) ? t_last : t_start;
        if (!rst && !pd && $realtime > from)
            q = q + (i_now + I_LEAK) * ($realtime - from) * 1e-9;
        t_last = $realtime;
        i_now = iph;
    endtask

    // outputs
    task automatic drive;
        vc = pd ? 0.0 : vc_of(q);
        vref_o = pd ? 0.0 : VREF;
        if (pd) begin
            outr = 0.0;
            outs = 0.0;
        end else begin
            if (pre) begin
                wr = 0.0;
                ws = 0.0;
            end else if (st1 || st2) begin
                wr = read_gain(cr[st1 ? 1 : 2], G0_R, G1_R);
                ws = read_gain(cs[st1 ? 1 : 2], G0_S, G1_S);
            end                          // neither: inputs float
            outr = follower(wr, A0_R, A1_R, A2_R, A3_R);
            outs = follower(ws, A0_S, A1_S, A2_S, A3_S) + noise;
        end
    endtask

    initial begin
        q = 0.0;
        t_last = 0;
        t_start = 0;
        i_now = 0.0;
        cr[1] = 0.0; cr[2] = 0.0; cs[1] = 0.0; cs[2] = 0.0;
        wr = 0.0; ws = 0.0;
        noise = 0.0;
        seed = NOISE_SEED;
        vc = 0.0; vref_o = 0.0; outr = 0.0; outs = 0.0;
    end

    // inputs
    always @(iph or pd or pre or st1 or st2) begin
        integrate;
        drive;
    end

    always @(posedge rst) begin
        integrate;
        q = 0.0;                         // Cint shorted
        drive;
    end

    always @(posedge pd) begin
        integrate;
        q = 0.0;                         // every charge lost
        cr[1] = 0.0; cr[2] = 0.0; cs[1] = 0.0; cs[2] = 0.0;
        wr = 0.0; ws = 0.0;
        drive;
    end

    always @(negedge rst) begin
        integrate;
        q = 0.0;
        t_start = $realtime + T_LAG * 1e9;
        drive;
    end

    // samples, as each line falls
    task automatic sample_r(input integer k);
        real u;
        integrate;
        u = vc_of(q) - VREF;
        if (!rst && u > V_TRIP)
            u = V_TRIP;                  // anti-eclipse guard
        cr[k] = u + INJ_R;
        drive;
    endtask

    task automatic sample_s(input integer k);
        integrate;
        cs[k] = vc_of(q) - VREF + INJ_S;
        drive;
    endtask

    always @(negedge sh1r) if (!pd) sample_r(1);
    always @(negedge sh2r) if (!pd) sample_r(2);
    always @(negedge sh1s) if (!pd) sample_s(1);
    always @(negedge sh2s) if (!pd) sample_s(2);

    // noise, drawn as ST rises
    always @(posedge st1 or posedge st2) begin
        if (NOISE_SEED > 0)
            noise = READ_NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
        integrate;
        drive;
    end
endmodule
