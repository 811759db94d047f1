// clear_frame_model: a real-number model of the clear-frame readout channel, driven by the same
// sequencer signals as the transistors (architecture, "Model and logic").
//
// The channel, in the model's terms (every voltage in volts, u = a level above VREF):
//   integration  VC = VREF + V_OFF + Q / C_INT,   dQ/dt = IPH + I_LEAK from T_LAG after RST falls
//                (I_LEAK: the dark frame's ramp, leakage and the CTIA's drift, of either sign);
//                VC clips at VC_MAX (the CTIA's swing limit)
//   reset sample CRk holds u_R = VC - VREF when SHkR falls, or V_TRIP if VC had passed VREF + V_TRIP
//                before it (the anti-eclipse guard stops an overloaded frame's reset sample)
//   signal sample CSk holds u_S = VC - VREF when SHkS falls
//   injection    the held level is h = u + INJ_x (the sample switch's charge as it opens)
//   read gain    during STk, with PRE low, follower input x sits at
//                   w_x = BINx - VREF = g_x(h) * h,   g_x(h) = G0_x + G1_x * h
//                (the 2 pF hold cap shares its charge with the follower's input capacitance)
//   follower     OUTx = VREF + A0_x + A1_x * w + A2_x * w^2 + A3_x * w^3 (each follower's own
//                DC transfer; while PRE is high its input is at VREF, w = 0)
//   CDS output   OUTS - OUTR, read at the end of ST
//   read noise   READ_NOISE (V rms of OUTS - OUTR), added to each read's OUTS when NOISE_SEED > 0
//   power-down   PD high: VREF, VC and both outputs at VSS, every held sample lost
//
// Every parameter's default is the value that the model bench's block runs gave at tt on the
// project's netlists (sample_bank and buffer_pair extracted, the other blocks schematic; the run of
// `signoff sim signoff/clear_frame.toml model_fs --corner tt` at commit 9ef740e); the model
// bench (benches/model.py) sets each of them from its own block runs at the corner it runs:
//   ramp      the CTIA with the reset switch, the anti-eclipse guard, the bias block and the bank as
//             its load, integrating a dark, a 1.2 nA and a 20 nA frame: V_OFF, C_INT, I_LEAK,
//             T_LAG, VC_MAX, VREF
//   readpath  the bank and the followers, a source on VC: levels sampled on each pair and read
//             through ST: INJ_x, G0_x, G1_x, A0_x to A3_x
//   eclipse   the guard alone (benches/eclipse_trip.sp): V_TRIP
//   noise     the noise bench's decks (benches/noise.py): READ_NOISE
`timescale 1ns / 1ps

module clear_frame_model #(
    parameter real VREF = 0.282053,          // ramp: VREF from the bias block (V)
    parameter real V_OFF = -2.8667e-05,      // ramp: VC - VREF at the reset sample, dark frame (V)
    parameter real C_INT = 150.10e-15,       // ramp: Cint,eff from the 1.2 nA frame's signal less its reset sample (F)
    parameter real I_LEAK = 0.517e-12,       // ramp: the dark frame's ramp as a current into Cint: leakage and the CTIA's own drift (A)
    parameter real T_LAG = 226.7e-9,         // ramp: delay of the ramp after RST falls (s)
    parameter real VC_MAX = 1.46879,         // ramp: highest VC of the 20 nA frame, VC's clip (V)
    parameter real V_TRIP = 0.10062,         // eclipse: VC - VREF at which the guard stops the reset sample (V)
    parameter real INJ_R = 4.9568e-05,       // readpath: injection of a reset sample (V)
    parameter real INJ_S = 0.00161775,       // readpath: injection of a signal sample (V)
    parameter real G0_R = 0.985299,          // readpath: read gain of the reset side at h = 0
    parameter real G1_R = -7.8223e-04,       // readpath: its change with the held level (1/V)
    parameter real G0_S = 0.98398,           // readpath: read gain of the signal side at h = 0
    parameter real G1_S = 3.8985e-04,        // readpath: its change with the held level (1/V)
    parameter real A0_R = 6.8950e-04,        // readpath: follower R's offset at VREF (V)
    parameter real A1_R = 0.999551,          // readpath: follower R's slope
    parameter real A2_R = 0.0051964,         // readpath: follower R's second order (1/V)
    parameter real A3_R = -0.00197417,       // readpath: follower R's third order (1/V^2)
    parameter real A0_S = 6.8980e-04,        // readpath: follower S's offset at VREF (V)
    parameter real A1_S = 0.999544,          // readpath: follower S's slope
    parameter real A2_S = 0.00522815,        // readpath: follower S's second order (1/V)
    parameter real A3_S = -0.00200647,       // readpath: follower S's third order (1/V^2)
    parameter real READ_NOISE = 202.4e-6,    // noise: read noise of OUTS - OUTR (V rms, an estimate)
    parameter integer NOISE_SEED = 0         // > 0: add READ_NOISE to each read, seeded; 0: no noise
) (
    input  real  iph,                    // photocurrent out of IN (A)
    input  logic pd, rst, sh1r, sh1s, sh2r, sh2s, st1, st2, pre,
    output real  vref_o,                 // VREF pin (V)
    output real  vc,                     // the CTIA's output (V)
    output real  outr,                   // reset column line (V)
    output real  outs                    // signal column line (V)
);
    real q;                              // charge on Cint since the ramp started (C)
    realtime t_last;                     // when q was last brought up to date (ns)
    realtime t_start;                    // when the ramp starts: RST falling plus T_LAG (ns)
    real i_now;                          // the photocurrent since t_last (A)
    real cr [1:2];                       // held reset samples h (V above VREF)
    real cs [1:2];                       // held signal samples h (V above VREF)
    real wr, ws;                         // follower inputs w (V above VREF)
    real noise;                          // this read's noise (V)
    integer seed;

    function automatic real follower(input real w, input real a0, input real a1, input real a2,
                                     input real a3);
        follower = VREF + a0 + a1 * w + a2 * w * w + a3 * w * w * w;
    endfunction

    function automatic real read_gain(input real h, input real g0, input real g1);
        read_gain = (g0 + g1 * h) * h;
    endfunction

    // VC from the charge, with its clip
    function automatic real vc_of(input real charge);
        real v;
        v = VREF + V_OFF + charge / C_INT;
        vc_of = (v > VC_MAX) ? VC_MAX : v;
    endfunction

    // Bring the charge up to now: the current since the last update, from the ramp's start on.
    task automatic integrate;
        realtime from;
        from = (t_last > t_start) ? t_last : t_start;
        if (!rst && !pd && $realtime > from)
            q = q + (i_now + I_LEAK) * ($realtime - from) * 1e-9;
        t_last = $realtime;
        i_now = iph;
    endtask

    // The outputs from the state.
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
            end                          // neither: the follower inputs float and keep w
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

    // The photocurrent and every control: bring the charge up to date, then act on the edges.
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
        q = 0.0;                         // the channel off: every charge lost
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

    // Samples: each hold cap tracks VC while its line is high and holds it as the line falls.
    task automatic sample_r(input integer k);
        real u;
        integrate;
        u = vc_of(q) - VREF;
        if (!rst && u > V_TRIP)
            u = V_TRIP;                  // the guard stopped this reset sample as VC passed VREF + V_TRIP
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

    // A new noise value for each read, drawn as ST rises.
    always @(posedge st1 or posedge st2) begin
        if (NOISE_SEED > 0)
            noise = READ_NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
        integrate;
        drive;
    end
endmodule
