# clear-frame: the design review's findings and what shows each

The design review of the architecture lists findings R1 to R11 (one round, by reading, before any
circuit), R12 to R17 (its review of the first channel and of the plan for the core, model and logic)
and R18 to R25 (from the CI runs and mismatch records, one reviewer's reading of the plan for the
next steps, and runs of the wake-up and of power-up). This table names, for each, the bench, row or
run that shows it now, and where it stands. Rows are in signoff/clear_frame.toml (project rows) and
its included locked limits; "the CI run" is the sign-off run that CI makes (`make test`), here the
run of commit 4eb0d15 (README, "Results") unless another is named. Since the CI run of 4dd4731 the
channel's benches simulate every block from its extracted layout (capacitance only); before it,
sample_bank and buffer_pair only, and the other blocks as schematics. Second-review cases are in
doc/design_review.rst.

| finding | what shows it | where it stands |
|---|---|---|
| R1 headroom at ss_cold, 1.71 V | lvt input pairs, lvt switches, VREF 0.283 V at tt (0.23 to 0.34 V over the corners and crossings, from the bias block's own runs); bufdc at 1.71 V at every corner (row buffer_follow); readgain and linearity at every corner in CI; the README's headroom table from an operating-point run at ss_cold (`make headroom`, schematic) | met in the CI run, bank and followers extracted: buffer_follow 0.19 to 0.60 mV at 1.71 V; linearity at most 0.30 mV; the headroom table in the README (schematic, ss_cold); at ss_cold the followers hand over near mid-scale (listed in signoff/pending); at the crossing ss, -40 C, res/cap low, buffer_follow 0.14 mV (doc/crossings.md) |
| R2 read gain depends on the level | readgain (g_min over all four hold caps, each at four levels and read through its own ST; g_span_pct, cin_ff); project row read_gain (g_min >= 0.97) at every corner; the model fits g(h) of each side from the read path (the model bench's readpath run), not from bufdc | met in the CI run, extracted: g_min 0.984 (ff_hot) to 0.988 (ss_cold); at ff_hot the reset caps' smallest gains (0.9843, 0.9846) sit 0.2% below the signal caps' (0.9868, 0.9866), inside the budget's 1% for g(S) - g(R) |
| R3 reset sample 3 us after RST | sequencer timing (rtl/sequencer.sv: SHkR falls at cycle 100); kstep compares frames on the same pair, up and down (row reset_step); project row ctia_int_bw (>= 0.6 MHz) | met in the CI run, bank extracted: reset_step at most 0.050 mV (tt); reset_step_full at most 0.137 mV; ctia_int_bw 0.674 MHz at worst (ff_hot) |
| R4 two-pole follower settling | the frames run's 1.2 nA read at every corner (row settling, stretch 120 ns) and that frame's power at tt | met in the CI run, followers extracted: settling 97.5 to 128.7 ns; the 120 ns stretch is missed at ss_cold and ss_hot (listed); active power 0.676 mW at tt |
| R5 linearity budget | the model bench's run of the channel at eight photocurrents, at every corner (row linearity); the reset switch's leakage from an ff_hot run | met in the CI run: linearity at most 0.31 mV; the reset switch's 1.6 pA at ff_hot against its 1 pA target stays listed |
| R6 wake-up and VREF | wake runs the real sequence from power-down to 30 us (row wake); the sequencer's wake-up state holds RST, PRE and all four SH lines high, no ST in frame 1; VREF from a 22.5 uA leg into a poly resistor with 20 pF, its mirror filtered and bypassed for 3.3 us after PD falls; project rows wake_vc and first_frame (second review, case 1) | met in the CI run: wake 1.75 to 2.67 us from a power-down operating point; wake_vc at most 0.027 mV; first_frame at most 0.029 mV |
| R7 noise operating point | benches/noise.py prints the operating point it used (vc_op_mv) and fails beyond 50 mV; CTIA term CDS-weighted, followers' term unweighted from 1 kHz | met at tt in the CI run, estimate with the core extracted: 202.4 uV (vc_op_mv about 5 mV) |
| R8 a bright spot reads dark | the bench detector has its forward diode; the anti-eclipse guard (cells/eclipse.spice) stops the reset sample of an overloaded frame; the overload bench at 1200, 2.4, 5 and 120 nA (project row over_margin >= 0 mV at every corner) | met in the CI run at every corner: over_margin 329 mV at worst (ss_hot); the overload frames read 0.95 to 1.24 V; in_min_v -0.45 to -0.22 V (notes/failures.md) |
| R9 crossover offset under mismatch | `make mismatch`: linearity and kstep with 30 fixed-seed samples at tt, recorded in doc/mismatch.md; `make bufdc-mismatch`: the followers alone, 30 samples (notes/bufdc_mismatch.txt); the followers redesigned (R19) | met under mismatch at tt, not as R9 first asked: the handover still slides across the whole input range, but with the pairs' gm made equal and the summing stage matched the offsets stay offsets: make mismatch at 8d59d90 finds kstep within 0.5 mV in all 30 samples (worst 0.195 mV) and linearity worst 0.748 mV; the old followers missed kstep in 8 of 30 (worst 1.14 mV); reset_step_mismatch, handover_midscale and buffer_follow_mismatch left the list |
| R10 phase margin at one level only | buffer_loop at VREF, +0.36 and +0.72 V for each follower (row buffer_stability; on the extracted pair also row buffer_pm of signoff/buffer_pair.toml); ctia_loop in reset with 4 and 8 pF and integrating with 2 pF (row ctia_stability) | met in the CI run: buffer_stability at least 65.5 deg (ff_hot, extracted); ctia_stability at least 62.1 deg (ff_hot); at the crossing ss, -40 C, res/cap low, buffer_loop gives 53.5 deg (doc/crossings.md) |
| R11 CI time | only the nodes a figure needs are saved; mismatch samples at tt only; CI prints each bench's runs, simulated frames and accepted time points (tools/frames_simulated.py), the minutes the sign-off runs took and the whole run's wall and CPU time | met with R18: the CI run took 9.7 minutes and 52.3 core-minutes (84 bench runs, 228.7 frames, 818,903 accepted time points) |
| R12 overload corrupts the frame being read | the CTIA limits VC to about VDD - 0.35 V (cells/ctia.spice); each pair's sample switches sit behind a pair isolation gate, held at VREF while the pair is held (cells/sample_bank.spice, drawn); the overload bench reads the 0.6 nA frame read during the 1200 nA frame and the 0.6 nA frames after overloads against the first (project row over_recover <= 1 mV at every corner) | met in the CI run at every corner: over_recover at most 0.093 mV (ff_hot); before pair isolation, with the VC limit alone at VDD - 0.25 V, the reading during the overload was 15.6 mV off at ff_hot (schematic, notes/failures.md) |
| R13 a clamp behind the tracking filter has no room | not a clamp: the eclipse cell's comparator on VC (threshold about VREF + 0.1 V) stops the reset sample from RST falling until RST rises; eclipse_trip measures the threshold (project row eclipse_threshold, 65 to 160 mV, above the highest normal reset sample of about 58 mV) and that the latch clears (row eclipse_clear); overload's 2.4 and 5 nA frames straddle the threshold; the crossings run eclipse_trip and overload too | met in the CI run: eclipse_threshold 92.7 to 113.5 mV; eclipse_clear at VDD; over_margin at least 329 mV; at the crossings (doc/crossings.md) eclipse_threshold 80.3 to 114.4 mV and over_margin at least 216.7 mV (x_ff_hot_1v71); at x_ss_cold_low, with the guard of commit 8636bdc, over_margin 326 mV and over_recover at most 0.11 mV |
| R14 CI grows past its aim | the configurations run side by side (Makefile, `make signoff`); one frames run extracted against schematic, compared by ngspice's iteration and time-point counts; CI prints runs, frames and accepted points per bench; the faults aim at short benches (R22) | done (R18): the extracted frames run at tt of commit 54ec81b took 37,391 accepted time points against 37,213 on the schematic (1,978 against 1,488 equations); with the long steps it takes 4,036; capacitance only (an RC read run did not finish in 30 minutes) |
| R15 a schematic-only fault stops reaching a drawn block | the read-switch fault (tests/faults/read_switch_other_pair.patch) patches layout/sample_bank.tcl and cells/sample_bank.spice together, with `make layout` as its build, so the extracted bank carries it and LVS still matches; the layout fault (array_unit_wrong_cap) is a [[fault]] of signoff/sample_bank.toml that LVS must catch | met in the CI run: the read-switch fault fails read_gain at every corner (0.487 to 0.490; R22), the array fault fails sample_bank's LVS |
| R16 loop benches must break the loop at a port | buffer_pair's FBR and FBS and ctia's INN are ports, wired in cells/clear_frame.spice; ctia_loop and buffer_loop instantiate the cells as signoff supplies them | met: on the schematic at tt ctia_loop gives 78.49 dB and 0.800 MHz (signoff sim, one run), as before; the CI run judged both loop benches with buffer_pair extracted |
| R17 overload transients outside the co-simulation guard | benches/channel.inc since R18: d_cosim never cuts an analog step (its output delay, 401 ns, exceeds the 400 ns maximum step), and a lead copy of the sequencer starts the 40 ns breakpoint guard before every output edge, so no retried step can land behind Icarus; the overload bench at every corner in CI and at the four crossings | met: no time reversal in the CI run or at the four crossings (doc/crossings.md, commit 7e23656); the earlier guard's windows after RST's edges, the comparator and the latch are gone with the cause |
| R18 the sign-off is too slow for the design to grow | the lock's moved figures (settling and active power from frames, linearity from the model bench: read, power and linearity left CI); kstep runs mid and full scale in one deck; the faults on short benches (R22); the channel decks' long steps (R17); CI prints runs, frames, accepted points and the run's time | met: the CI run took 9.7 minutes side by side on 8 cores and 52.3 core-minutes of CPU against the 200 core-minute budget (704 core-minutes and 119 minutes in the re-run of b890683); every row, corner and sample count kept; notes/failures.md compares the channel's figures at tt before and after |
| R19 the followers turn their offsets into gain errors | the follower redesigned (doc/followers.md): both pairs degenerated to equal gm, wide-poly summing resistors, top sources matched to the native tail; row kstep_match (bufdc's kstep_pred, 30 samples, mean plus three sigma, 1.71 and 1.8 V) and row follow_match (the worse follower's track, 1.71 V) in CI; `make mismatch` and `make bufdc-mismatch` recorded at 8d59d90 | met at tt in the CI run of c84c376 (kstep_match 0.486 mV, follow_match 1.065 mV) and missed on a new draw of the same followers' mismatch in the CI run of 4dd4731 (kstep_match 0.642 mV, follow_match 1.437 mV: listed); kstep under mismatch worst 0.195 mV and linearity worst 0.748 mV in all 30 samples (doc/mismatch.md); missed away from tt, at ss_cold (0.574 mV, schematic) and two crossings (0.52 to 0.54 mV): listed (kstep_match_corners); column offset 4.65 mV sigma against the 3 mV stretch: listed |
| R20 a native pair in weak inversion cannot slew | both pairs degenerated to gm/Id about 6 per V at 18 uA; tail 36 uA and the native tail 1:1 with it, top sources at 33 uA; 2 x 0.8 pF Miller caps: 22.5 V/us on the PMOS side and 20.5 on the native side; settling at ss_cold on the schematic before drawing (notes/failures.md) | met for slew (buffer_slew left the list); settling 129.7 ns at ss_cold in the CI run of c84c376 against the locked 180 (the 120 ns stretch is missed there, met at the other corners and the four crossings: listed) |
| R21 the range's bottom belongs to the ss -40 C res-low crossing; the read gain caps the native width | bufdc, readgain and frames at that crossing (`make crossings` at 8d59d90); the native units cut from W 12 to W 8 for the extracted read gain | met: at the crossing buffer_follow 0.09 mV and kstep_pred 0.06 mV over bufdc's sweep from VREF (about 0.23 V there) up, and at ss_cold the follower stays within 0.8 mV of its input from 0 V (headroom bench, schematic, 8d59d90); read_gain 0.9718 at ff_hot in the CI run of c84c376 and 0.9715 at the ff 85 C 1.71 V crossing (limit 0.97: Cin about 58 fF with the bank's wiring, within the 62 fF) |
| R22 the read-switch fault cannot fail readgain | readgain samples each hold cap at levels unlike the others' and reads all four through ST1 and ST2 (g_min over all four); the fault fails read_gain | met in the CI run: read_gain 0.984 to 0.988 on the good bank, 0.487 to 0.490 with the fault at every corner; the three faults took 193 seconds in all (28 minutes before) |
| R23 the CI mismatch gate reads lower than kstep itself | the CI row kstep_match on bufdc, and the pending row kept until `make mismatch` met | met: make mismatch at 8d59d90 reads kstep at most 0.195 mV (mean plus three sigma of each sample's worst 0.234 mV) while kstep_pred reads 0.486 mV; on the new followers the CI gate reads higher than kstep, and reset_step_mismatch left the list |
| R24 Cc stacked in one footprint shorts the nulling node | the m4 MIM flipped in cells/ctia.spice (top plate on OUT, bottom on CCM) and ctia_loop rerun (tt, schematic: the same figures, the kit's MIM model has no plate asymmetry); then the CTIA drawn with Cc as six stacked m3/m4 unit pairs, metal3 and metal5 on OUT and the shared metal4 on CCM | met: the drawn CTIA matches its schematic in LVS (signoff/ctia.toml) and ctia_pm is 61.7 to 87.4 deg extracted in the CI run of 4dd4731; its layout fault (a Cc unit's m4 top plate left open) fails LVS |
| R25 each line's wake tail and the power-up order | no bench: the datasheet's "Modes" (Wake-up narrowed to OUTS - OUTR; Power-up: release only once VDD is up) | documented; no circuit changed |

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

## The issue "The sign-off within 200 core-minutes, and the house style"

| part | what was built or run | where it stands |
|---|---|---|
| 1. four locked figures moved | the lock copied (settling and settling_stretch read frames.settle_ns, active_power frames.active_mw, linearity model.inl_mv); the frames post measures its 1.2 nA frame's read settling and that frame's power; the model bench prints inl_mv from its channel run with the linearity post's own measure; read, power and linearity left CI (sweeps/datasheet.toml and sweeps/mismatch.toml keep the linearity and read decks) | done: met in the CI run (R4, R5) |
| 2. faults on short benches | R22 (above) | done: 3 of 3 caught in 193 seconds |
| 3. long steps where the circuit is quiet | R17, R18 (above); notes/failures.md: 37,436 accepted points for the frames run at tt before, 4,036 after, and each channel figure before and after | done: no reversal at any corner (CI) or crossing (make crossings) |
| 4. other merges | kstep runs six mid-scale and six full-scale frames in one deck (row reset_step_full on kstep.shift_full_mv); benches/kstep_mid.sp for the mismatch sweep | done |
| 5. CI prints | tools/frames_simulated.py prints each bench's runs, frames and accepted time points (a time series without its count fails); .ci/run times `make test` | done: README, "Results" |
| 6. the house style | cells, benches, layout, rtl, model, flow, tools, tests and the configurations: no summarising headers or ruled lines, short labels, size reasons beside the devices; comments only (a checker compared each file with its comments stripped; the drawn blocks' GDS and their LVS unchanged; the fault patches regenerated with the same slips) | done |
| 7. documents | README opens with the IP, its diagram and its results from the CI run; the datasheet's table and curves again, its modes' figures with their runs; R18 to R24 here | done |
| 8. CI | `bash .ci/run` in a fresh clone with an empty HOME | done: green, 52.3 core-minutes |

## The issue "Followers that keep their offsets as offsets"

| part | what was built or run | where it stands |
|---|---|---|
| 1. the follower redesigned | the handover kept (one pair alone does not reach the range at ss_cold: doc/followers.md), its gain error cut: degenerated pairs of equal gm, wide-poly summing resistors, top sources matched to the native tail; six attempts on the schematic with bufdc's 30 samples and the step at ss_cold, each in notes/failures.md | met at tt; kstep_pred's mean plus three sigma is missed at ss_cold and two crossings (listed); each follower's pair difference is about 4.7 mV sigma by estimate against 2.5 (listed) |
| 2. rows | kstep_match, follow_match (on bufdc's track_max_mv, the worse follower, with its tests), column_offset as a stretch row at 3 mV; make mismatch and make bufdc-mismatch recorded at 8d59d90 | kstep_match and follow_match met in CI; column_offset 4.65 mV, missed (stretch, listed); reset_step_mismatch, buffer_follow_mismatch and handover_midscale left the list on the records |
| 3. the pair redrawn | layout/buffer_pair.tcl: each input pair a two-row cross-coupled common centroid with end dummies, the summing stage's mirrors and sources in 1-2-2-1 units, one follower drawn once and placed mirrored; doc/buffer_pair.png | met in the CI run of c84c376: DRC clean, LVS matched, buffer_pm 59.5 to 83.1 deg, bufdc's rows met on the extracted pair |
| 4. every row at every corner | CI at every corner; `make crossings` at 8d59d90 (doc/crossings.md); read noise, settling and dynamic range printed | buffer_slew met and removed; settling_stretch, dynamic_range and pd_budget stay with their new figures |
| 5. documents | datasheet table from the CI run of c84c376, its curves from make datasheet-plots at 8d59d90; the followers' power, noise and area in the datasheet; README's results; R19 to R23 here | done |
| 6. CI | `bash .ci/run` in a fresh clone with an empty HOME | done: green, 17.4 minutes and 99.5 core-minutes |

## The issue "The whole channel drawn: CTIA, reset switch, guard, bias and the macro"

| part | what was built or run | where it stands |
|---|---|---|
| 1. ctia drawn | R24 (above); layout/ctia.tcl: the input pair in two cross-coupled rows with end dummies, the mirror interdigitated, the other large devices in units, Cc in a mirrored 3 x 2 array of stacked units (at most 26.1 um) inside dummy strips, Cint's top contact on IN with IN between VSS shields; layout/reset_switch.tcl beside Cint; Cint drawn at 8.325 um (0.147 pF with its contact's 3 fF) | done: SIGNOFF PASS on signoff/ctia.toml and signoff/reset_switch.toml in the CI run of 4dd4731 |
| 2. eclipse and bias drawn | layout/eclipse.tcl (pair and mirror in 2/1 units ABBA), layout/bias.tcl (mirrors in common-centroid units, VREF's 20 pF as eleven 30 um MIM units) | done: both SIGNOFF PASS in that run |
| 3. each drawn block | wire loads gone from every cell file; layout keys in signoff/clear_frame.toml; configurations ctia (ctia_pm), bias (vref_v, vref_wake_us; new bench vref), eclipse (eclipse_threshold), reset_switch (reset_offset; new bench reset_inj, a kit MIM Cint with VC behind 2.2 kOhm); the CTIA's layout fault; cint_double now patches the layout with the schematic | done: all rows met; both layout faults caught |
| 4. the macro | layout/clear_frame.tcl: the six blocks in 252.6 x 559.2 um, IN on the bottom edge, OUTR and OUTS on the top, the controls grouped at the bottom right, VDD and VSS straps across the full width; `make layout` writes its GDS and LEF; signoff/macro.toml (DRC, LVS against cells/clear_frame.spice, LEF, macro_fullscale on the frames bench at tt, ss_cold and ff_hot); the estimated top wires left cells/clear_frame.spice once that row ran | done: SIGNOFF PASS; macro_fullscale 0.7075 / 0.6236 / 0.8050 V |
| 5. the channel with every block extracted | signoff/clear_frame.toml's channel benches on the six extracted blocks at every corner; the macro whole only in its own row, since the locked reset_step and settling rows name the core's blocks, which its flat netlist hides (listed: channel_top_wires); the extraction's cost in the datasheet's "Layout" | done for the blocks; the wires between them are judged in macro_fullscale alone (listed); kstep_match missed on a new draw of the followers' mismatch (listed) |
| 6. area | each block's and the macro's size, and the macro against a 25 um column pitch, in the datasheet's "Layout"; doc/BLOCK.png and doc/clear_frame.png | done |
| 7. documents | the datasheet's pins with their edges (from the LEF), its "Layout", its table from the CI run of 4dd4731; README; this table; notes/failures.md; signoff/pending | done |
| 8. CI | `bash .ci/run` in a fresh clone with an empty HOME | green on 5984a9a: exit 0, 143.4 core-minutes (25.8 minutes on 8 cores), seven configurations SIGNOFF PASS and clear_frame SIGNOFF OPEN (kstep_match listed); the run of 4dd4731 before it exited 2 on kstep_match in 127.4 core-minutes |

