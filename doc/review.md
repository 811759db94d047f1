# clear-frame: the design review's findings and what shows each

The design review of the architecture lists findings R1 to R11 (one round, by reading, before any
circuit) and R12 to R17 (its review of the first channel and of the plan for the core, model and
logic). This table names, for each, the bench, row or run that shows it now, and where it stands.
Rows are in signoff/clear_frame.toml (project rows) and its included locked limits; "CI" means the
sign-off run that CI makes (`make test`), here the run of commit bd2f735 (README, "Results"), and
for this issue's rows the release run of commit 8904677 (README, "Results").
Since the core was drawn, the channel's benches simulate sample_bank and buffer_pair from their
extracted layouts (capacitance only) and the other blocks as schematics; each figure says which.
Second-review cases are in doc/design_review.rst.

| finding | what shows it | where it stands |
|---|---|---|
| R1 headroom at ss_cold, 1.71 V | lvt input pairs, lvt switches, VREF 0.283 V at tt (0.23 to 0.34 V over the corners and crossings, from the bias block's own runs); bufdc at 1.71 V at every corner (row buffer_follow); readgain and linearity at every corner in CI; the README's headroom table from an operating-point run at ss_cold (`make headroom`, schematic) | met in the CI run, bank and followers extracted: buffer_follow 0.19 to 0.60 mV at 1.71 V; linearity at most 0.30 mV; the headroom table in the README (schematic, ss_cold); at ss_cold the followers hand over near mid-scale (listed in signoff/pending); at the crossing ss, -40 C, res/cap low, buffer_follow 0.14 mV (doc/crossings.md) |
| R2 read gain depends on the level | readgain (g_min, g_span_pct, cin_ff); project row read_gain (g_min >= 0.97) at every corner; the model fits g(h) of each side from the read path (the model bench's readpath run: bank and followers, levels read through ST), not from bufdc | met in the CI run, extracted: g_min 0.987 to 0.988, cin_ff 25.1 to 26.5 fF |
| R3 reset sample 3 us after RST | sequencer timing (rtl/sequencer.sv: SHkR falls at cycle 100); kstep compares frames on the same pair, up and down (row reset_step); project row ctia_int_bw (>= 0.6 MHz) | met in the CI run, bank extracted: reset_step at most 0.050 mV (tt); reset_step_full at most 0.137 mV; ctia_int_bw 0.674 MHz at worst (ff_hot) |
| R4 two-pole follower settling | read at every corner (row settling, stretch 120 ns); power at tt | met in the CI run, followers extracted: settling 97.5 to 128.8 ns; the 120 ns stretch is missed at ss_cold and ss_hot (listed); active power 0.675 mW at tt |
| R5 linearity budget | linearity at every corner (row linearity); the reset switch's leakage from an ff_hot run | met in the CI run: linearity at most 0.30 mV; the reset switch's 1.6 pA at ff_hot against its 1 pA target stays listed |
| R6 wake-up and VREF | wake runs the real sequence from power-down to 30 us (row wake); the sequencer's wake-up state holds RST, PRE and all four SH lines high, no ST in frame 1; VREF from a 22.5 uA leg into a poly resistor with 20 pF, its mirror filtered and bypassed for 3.3 us after PD falls; project rows wake_vc and first_frame (second review, case 1) | met in the CI run: wake 1.75 to 2.67 us from a power-down operating point; wake_vc at most 0.027 mV; first_frame at most 0.029 mV |
| R7 noise operating point | benches/noise.py prints the operating point it used (vc_op_mv) and fails beyond 50 mV; CTIA term CDS-weighted, followers' term unweighted from 1 kHz | met at tt in the CI run, estimate with the core extracted: 202.4 uV (vc_op_mv about 5 mV) |
| R8 a bright spot reads dark | the bench detector has its forward diode; the anti-eclipse guard (cells/eclipse.spice) stops the reset sample of an overloaded frame; the overload bench at 1200, 2.4, 5 and 120 nA (project row over_margin >= 0 mV at every corner) | met in the CI run at every corner: over_margin 329 mV at worst (ss_hot); the overload frames read 0.95 to 1.24 V; in_min_v -0.45 to -0.22 V (notes/failures.md) |
| R9 crossover offset under mismatch | `make mismatch`: linearity and kstep with 30 fixed-seed samples at tt, recorded in doc/mismatch.md; `make bufdc-mismatch`: the followers alone, 30 samples (notes/bufdc_mismatch.txt); a design-time deck with a 5 mV offset on one gate at a time (notes/failures.md) | not met as R9 asks: the handover from the PMOS to the native pair slides across the whole input range rather than overlapping away from the reset level and mid-scale, so each follower's pair-to-pair offset becomes a gain error (about 0.13 % a mV). linearity met in all 30 samples (worst 2.18 mV); reset-step rejection missed in 8 of 30 samples (worst 1.14 mV); three attempts at larger input pairs (schematic) took the predicted spread down by about a third at three times the input capacitance: listed (reset_step_mismatch, handover_midscale, buffer_follow_mismatch) |
| R10 phase margin at one level only | buffer_loop at VREF, +0.36 and +0.72 V for each follower (row buffer_stability; on the extracted pair also row buffer_pm of signoff/buffer_pair.toml); ctia_loop in reset with 4 and 8 pF and integrating with 2 pF (row ctia_stability) | met in the CI run: buffer_stability at least 65.5 deg (ff_hot, extracted); ctia_stability at least 62.1 deg (ff_hot); at the crossing ss, -40 C, res/cap low, buffer_loop gives 53.5 deg (doc/crossings.md) |
| R11 CI time | only the nodes a figure needs are saved; mismatch samples at tt only; CI prints each bench's runs and simulated frames (tools/frames_simulated.py) and the minutes the sign-off runs took | the CI run of 347550e: 87 bench runs, 234.5 frames, 82 minutes side by side; this issue's release run of 8904677 (signoff/clear_frame.toml alone, now with the model, logic and flow): 91 bench runs, 272.4 frames and three faults, 93 minutes; past the 30-minute aim (ci_time, listed) |
| R12 overload corrupts the frame being read | the CTIA limits VC to about VDD - 0.35 V (cells/ctia.spice); each pair's sample switches sit behind a pair isolation gate, held at VREF while the pair is held (cells/sample_bank.spice, drawn); the overload bench reads the 0.6 nA frame read during the 1200 nA frame and the 0.6 nA frames after overloads against the first (project row over_recover <= 1 mV at every corner) | met in the CI run at every corner: over_recover at most 0.093 mV (ff_hot); before pair isolation, with the VC limit alone at VDD - 0.25 V, the reading during the overload was 15.6 mV off at ff_hot (schematic, notes/failures.md) |
| R13 a clamp behind the tracking filter has no room | not a clamp: the eclipse cell's comparator on VC (threshold about VREF + 0.1 V) stops the reset sample from RST falling until RST rises; eclipse_trip measures the threshold (project row eclipse_threshold, 65 to 160 mV, above the highest normal reset sample of about 58 mV) and that the latch clears (row eclipse_clear); overload's 2.4 and 5 nA frames straddle the threshold; the crossings run eclipse_trip and overload too | met in the CI run: eclipse_threshold 92.7 to 113.5 mV; eclipse_clear at VDD; over_margin at least 329 mV; at the crossings (doc/crossings.md) eclipse_threshold 80.3 to 114.4 mV and over_margin at least 216.7 mV (x_ff_hot_1v71); at x_ss_cold_low, with the guard of commit 8636bdc, over_margin 326 mV and over_recover at most 0.11 mV |
| R14 CI grows past its aim | the configurations run side by side (Makefile, `make signoff`); one frames run extracted against schematic, compared by ngspice's iteration and time-point counts; CI prints runs and frames per bench and the minutes taken; the model's fault (tests/faults/cint_double.patch) aims at the short model_fs bench (block runs and the model alone, no channel run) | done: one frames run at tt (commit 54ec81b) extracted against schematic, 79,546 against 87,182 transient iterations, 37,391 against 37,213 accepted time points, 1,978 against 1,488 equations; capacitance only (an RC read run did not finish in 30 minutes); the CI run still took 87 minutes (R11) |
| R15 a schematic-only fault stops reaching a drawn block | the read-switch fault (tests/faults/read_switch_other_pair.patch) patches layout/sample_bank.tcl and cells/sample_bank.spice together, with `make layout` as its build, so the extracted bank carries it and LVS still matches; the layout fault (array_unit_wrong_cap) is a [[fault]] of signoff/sample_bank.toml that LVS must catch | met in the CI run: the read-switch fault fails reset_step at every corner (up to 45.0 mV), the array fault fails sample_bank's LVS; both faults checks passed |
| R16 loop benches must break the loop at a port | buffer_pair's FBR and FBS and ctia's INN are ports, wired in cells/clear_frame.spice; ctia_loop and buffer_loop instantiate the cells as signoff supplies them | met: on the schematic at tt ctia_loop gives 78.49 dB and 0.800 MHz (signoff sim, one run), as before; the CI run judged both loop benches with buffer_pair extracted |
| R17 overload transients outside the co-simulation guard | benches/channel.inc: the 2 ns breakpoint guard also runs for about 0.8 us after either edge of RST, for about 0.6 us after the anti-eclipse comparator's output starts to move, and while the anti-eclipse latch is set and a reset-sample line is high or fell less than about 0.6 us ago; the overload bench at every corner in CI and at the four crossings | met: no time reversal in the CI run of bd2f735 (overload at all four corners) or at the four crossings. Two guard gaps were found and closed: a first guard after RST's edges alone let a 5 nA frame at ff_hot stop (the comparator firing just before SHkR fell), and at x_ss_cold_low the 5 nA frame stopped where SHkR fell 0.67 us after the latch fired; the guard now also holds while the latch is set and a reset-sample line is high or just fell (commit 8636bdc; notes/failures.md) |

## The issue "Corners and mismatch closed, overload handled, then the core drawn and extracted"

| part | what was built or run | where it stands |
|---|---|---|
| 1. repairs | R12 (above); the tracking resistor at 0.69 x 103 um, a width the kit draws (49.1 kOhm at tt as before); R16 (above); `make headroom` with --schematic; this table's R10 and R11 rows rewritten from their runs | done (R12, R16 above; the resistor; `make headroom`; R10, R11 rows) |
| 2. overload and anti-eclipse | R8, R12, R13, R17 (above); project rows over_margin, over_recover, eclipse_threshold, eclipse_clear | done: rows met at every corner in the CI run (R8, R12, R13, R17 above) |
| 3. crossings | `make crossings` (sweeps/crossings.toml): ctia_loop, eclipse_trip, readgain, buffer_loop, bufdc, frames, linearity and overload at ss -40 C res/cap low, ff 85 C 1.71 V, tt res/cap low, tt res/cap high; record in doc/crossings.md | done, record in doc/crossings.md (five runs; generated): every row is met at every crossing; overload at x_ss_cold_low measured after the guard's repair (R17) |
| 4. mismatch | `make mismatch` (sweeps/mismatch.toml): linearity and kstep, 30 fixed-seed samples at tt, record in doc/mismatch.md; darkpair prints offset_mv, whose sigma over CI's 30 samples is the stretch row column_offset and a [[goal]] with no bound | done, 30 samples each (doc/mismatch.md; generated): linearity met in every sample (worst 2.18 mV); reset-step rejection missed in 8 of 30 samples (worst 1.14 mV; cause found, not mended: R9, listed); column_offset (sigma of the dark level) 11.19 mV in the CI run |
| 5. the core drawn | layout/sample_bank.tcl, layout/buffer_pair.tcl (`make layout`); signoff/sample_bank.toml (bank_hold: droop_mv, inj_diff_mv) and signoff/buffer_pair.toml (buffer_pm), kind analog; layout keys in signoff/clear_frame.toml; PNGs in doc/ (`make layout-png`) | done: both SIGNOFF PASS in the CI run (DRC 0 in both decks, LVS match, bank_hold and buffer_pm met); reset_step and settling judged with the extracted core at all four corners |
| 6. planted faults on the drawn bank | array_unit_wrong_cap (lvs must fail), read_switch_other_pair (reset_step must fail, built by `make layout`) | done: both caught in the CI run |
| 7. CI | configurations side by side; the README records the run's size | done, past the aim: 87 minutes (R11) |
| 8. docs | README's results from the CI run; this table; notes/failures.md; signoff/pending | done with this run's figures |

## The issue "The real-number model, the sequencer's bench, reset test and flow, and the datasheet"

| part | what was built or run | where it stands |
|---|---|---|
| 1. the model | model/clear_frame.sv: VC = VREF + V_OFF + Q / C_INT with a dark ramp and a lag after RST, VC's clip, the guard's clamp of the reset sample, each held sample with its injection, the read gain g(h) = G0 + G1 h of each side (fitted from the read path, not from bufdc: R2), each follower's cubic transfer, the read noise as a parameter; every parameter commented with the block run that sets it | done |
| 2. the model benches | benches/model.py: block runs (ramp: bias, CTIA, reset switch, guard, bank; readpath: bias, bank, followers; eclipse_trip; the noise decks) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the model in Icarus and, for `model`, the channel on transistors at the linearity bench's eight photocurrents; `model_fs` the model alone on a 1.2 nA frame (project row model_fullscale); nothing cached | met in the release run of 8904677: model_agreement 0.58 / 1.96 / 2.44 / 2.36 mV at tt / ss_cold / ss_hot / ff_hot (limit 7.2); model_fullscale 0.710 / 0.622 / 0.622 / 0.813 V (0.612 to 0.828); dynamic_range 71.0 dB at tt (stretch, missed: listed) |
| 3. the logic bench | tests/logic/logic_tb.sv around the model (14 seeded random frames with a power-down and wake-up; readings within 1 mV of their own frame; switch rules each cycle, frame 1 without ST: R6) | met in the release run: 0 failures, 10 readings checked |
| 4. the reset test | tests/logic/reset_tb.sv; the RTL's outputs gated by rst_n (commit 7f12208; the earlier RTL gave nine unknown outputs until the first clock edge) | met in the release run: 0 unknown outputs |
| 5. the flow | flow/run.sh: stock OpenROAD-flow-scripts on sky130hd, 20 MHz, CORNERS slow and fast, then OpenSTA one corner at a time with 5% derate | met in the release run: 0 violations after routing, worst slack 0.355 ns (slow) and 0.109 ns (fast), both hold; 159 cells, 1,510 um^2; one nominal SPEF at both corners (listed) |
| 6. the two faults | cint_double (Cint at twice its area: model_fullscale must fail); sequencer_reads_written_pair (logic_bench must fail) | done: both caught in the release run of 8904677: logic_bench 743 failures; model_fullscale 0.31 to 0.40 V at every corner (with the read-switch fault, 3 of 3) |
| 7. the datasheet | doc/datasheet.md with its table (tools/datasheet_table.py) and its curves (`make datasheet-plots`, tools/datasheet_plots.py) | done |
| 8. docs and CI | README, this table, notes/failures.md, signoff/pending; `signoff run --release` once on signoff/clear_frame.toml, its last line in the README | done: the release run of 8904677 ended SIGNOFF PASS (spec 30 of 30, faults 3 of 3; 93 minutes for this configuration alone); README, "Results" |
