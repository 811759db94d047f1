# clear-frame: the design review's findings and what shows each

The design review of the architecture (one round, by reading, before any circuit) lists findings R1 to R11 (the architecture speaks of R1 to R12; the review holds no R12);
this table names, for R1 to R11, the bench, row or run that shows each now, and where it stands.
Rows are in signoff/clear_frame.toml (project rows) and its included locked limits; "CI" means the
sign-off run that CI makes (`make test`). Every figure is from the schematic: no block is drawn yet.
Second-review cases are in doc/design_review.rst.

| finding | what shows it | where it stands |
|---|---|---|
| R1 headroom at ss_cold, 1.71 V | lvt input pairs, lvt switches, VREF 0.283 V at tt (0.23 to 0.34 V over the corners and crossings, from the bias block's own runs); bufdc at 1.71 V at every corner (row buffer_follow); readgain and linearity at every corner in CI; the README's headroom table from an operating-point run at ss_cold | met in the CI run (commit 247f259), schematic: buffer_follow 0.19 to 0.66 mV at 1.71 V; the headroom table is in the README (ss_cold); at ss_cold the followers hand over near mid-scale (listed in signoff/pending) |
| R2 read gain depends on the level | readgain (g_min, g_span_pct, cin_ff); project row read_gain (g_min >= 0.97) at every corner | met in the CI run, schematic: g_min 0.985 (ff_hot) to 0.989; cin 26 fF at tt (readgain, signoff sim, one run) |
| R3 reset sample 3 us after RST | sequencer timing (rtl/sequencer.sv: SHkR falls at cycle 100); kstep compares frames on the same pair, up and down (row reset_step); project row ctia_int_bw (>= 0.6 MHz) | met in the CI run, schematic: reset_step at most 0.099 mV; ctia_int_bw 0.674 MHz at worst (ff_hot), 0.696 at ss_hot |
| R4 two-pole follower settling | read at every corner (row settling, stretch 120 ns); power at tt | met in the CI run, schematic: settling 99 to 128 ns; the 120 ns stretch is missed at ss_cold and ss_hot (listed); active power 0.666 mW at tt |
| R5 linearity budget | linearity at every corner (row linearity); the reset switch's leakage from an ff_hot run | met in the CI run, schematic: linearity at most 0.217 mV; the reset switch leaks 1.6 pA at ff_hot against its 1 pA target (listed) |
| R6 wake-up and VREF | wake runs the real sequence from power-down to 30 us (row wake); the sequencer's wake-up state holds RST, PRE and all four SH lines high, no ST in frame 1; VREF from a 22.5 uA leg into a poly resistor with 20 pF, its mirror filtered and bypassed for 3.3 us after PD falls; project rows wake_vc and first_frame (second review, case 1) | met in the CI run, schematic: wake 1.75 to 2.67 us from a power-down operating point; wake_vc at most 0.025 mV; first_frame at most 0.096 mV |
| R7 noise operating point | benches/noise.py prints the operating point it used (vc_op_mv) and fails beyond 50 mV; CTIA term CDS-weighted, followers' term unweighted from 1 kHz | met at tt in the CI run, schematic estimate: 204.5 uV (vc_op_mv about 5 mV); doc/noise.md has the three attempts on each term |
| R8 a bright spot reads dark | the bench detector has its forward diode; the anti-eclipse measure and the overload bench are not built | not built: listed in signoff/pending (overload) |
| R9 crossover offset under mismatch | the followers hand over near VREF + 0.2 V, away from the reset level and mid-scale; the printed linearity run with mismatch is not built | not built: listed in signoff/pending (linearity_mismatch) |
| R10 phase margin at one level only | buffer_loop at VREF, +0.36 and +0.72 V for each follower (row buffer_stability); ctia_loop in reset with 4 and 8 pF and integrating with 2 pF (row ctia_stability) | met in the CI run (commit 247f259), schematic: buffer_stability at least 65.4 deg (ff_hot; 66.4 at tt, 69.5 at ss_cold, 71.2 at ss_hot, lowest of six loops each); ctia_stability at least 62.2 deg (ff_hot; 74.4 at tt, 88.3 at ss_cold, 79.2 at ss_hot, lowest of three states each) |
| R11 CI time | only the nodes a figure needs are saved; mismatch samples at tt only; CI prints each bench's runs and simulated frames (tools/frames_simulated.py) | met in the CI run (commit 247f259): 73 bench runs, about 196 frames of 100 us, plus the planted fault's four kstep runs; the landing's CI run (commit 6e67b0c) took 941 s on 8 cores, inside the 30-minute aim |
