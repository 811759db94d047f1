# clear-frame: datasheet

A readout-channel hard macro for one pixel of a SWIR linear-array sensor, on SKY130 with 1.8 V
devices: VDD 1.71 to 1.89 V, -40 to 85 C. Each 100 us frame it integrates the detector's
photocurrent (0 to 1.2 nA) for 90 us on a 0.15 pF capacitor while it reads out the previous frame,
and the reset noise of that capacitor still cancels: integration-while-read correlated double
sampling. Full scale is 0.72 V of differential output (OUTS - OUTR) for 1.2 nA.

Every figure below names the run that made it and what was simulated:
- **channel**: the whole macro on transistors, in ngspice, with the sequencer (rtl/sequencer.sv)
  co-simulated in Icarus, the detector's bench model on IN and a 3 pF line on each output.
  sample_bank and buffer_pair are **extracted** from their drawn layouts (capacitance only); the
  CTIA, reset switch, anti-eclipse guard and bias block are **schematics** with estimated wire
  loads (they are not drawn).
- **block**: one block's own bench on the same netlists (named in the table).
- **model**: the real-number model (model/clear_frame.sv), its parameters from block runs at the
  same corner on those netlists.
- **estimate**: the read noise, from .noise and the sampled kT/C terms (ngspice has no periodic
  noise analysis; its devices are silent in transient).

## Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | analog rail, 1.71 to 1.89 V |
| IN | in | detector node, the CTIA's virtual ground (at VREF); photocurrent flows out of IN |
| VREF | out | CTIA reference and detector common, 0.282 V at tt (0.23 to 0.34 V over corners and crossings); 0 V in power-down |
| IBIAS | in | 10 uA reference current sourced into the pin |
| PD | in | power-down, high = off |
| RST | in | CTIA reset, high = reset |
| SH1R, SH1S, SH2R, SH2S | in | sample lines of pair 1 and pair 2: the hold cap tracks VC while high, the falling edge samples |
| ST1, ST2 | in | read pair 1 or pair 2 onto the followers while high |
| PRE | in | holds both follower inputs at VREF while high; never high with ST1 or ST2 |
| OUTR, OUTS | out | reset and signal column lines, 3 pF each; CDS output OUTS - OUTR > 0; pulled to VSS in power-down |

The control inputs come from the sequencer's rail (1.71 to 1.89 V, independent of VDD); every
switch gate is driven from VDD by the block's own inverters. The sequencer (rtl/sequencer.sv,
synthesisable SystemVerilog) has inputs clk (20 MHz), rst_n (low = reset: every output at once in
the power-down state, PD high and the rest low) and en (low = power-down), and drives the nine
control pins from flip-flops. en and rst_n are timed as synchronous to clk (flow/constraint.sdc):
drive them from the clock's domain, or synchronise them outside.

## Timing (20 MHz, 2000 cycles = 100 us a frame)

Frame F writes pair k (1, 2, 1, ...) and pair k is read during frame F + 1.

```
cycle      0    40   100                  999 1000   1020 1021             1900      2000
RST        ‾‾‾‾‾|____________________________________________________________________|‾‾‾‾‾‾‾‾‾ (next frame)
SHkR       ‾‾‾‾‾‾‾‾‾‾|_______________________________________________________________|‾‾‾‾‾‾‾‾‾ (pair k)
SHkS       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾‾
PRE        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
STj        ___________________________________|‾‾‾‾‾‾|_________________________________________ (pair j != k)
                reset sample: SHkR falls 3 us after RST falls; signal sample: SHkS falls 90 us later
```

- Cycle 0: RST, SHkR and SHkS rise; pair k tracks VC, which sits at VREF in reset.
- Cycle 40 (2 us): RST falls; Cint's reset charge is frozen.
- Cycle 100 (5 us): SHkR falls: the reset sample.
- Cycle 1900 (95 us): SHkS falls: the signal sample, 90.0 us after the reset sample.
- Cycles 999 to 1021: the read of the other pair: PRE falls at 999, STj is high from 1000 to 1019,
  PRE rises at 1021. The reading is OUTS - OUTR at the end of ST.

## Modes

- **Run**: the frames above; a frame's reading appears on OUTR and OUTS during the next frame's
  read, settled within 180 ns of ST rising (row settling: at most 129.7 ns, at ss_cold, in the CI
  run of c84c376).
- **Power-down** (en low, or PD high at the pin): PD high and every other control low; VREF and
  both outputs at VSS, every mirror off, the hold caps' contents lost. Supply current at most 2 uA
  (row pd_current: 1.72 uA at ff_hot in the CI run of c84c376).
- **Wake-up**: when en rises, PD falls and the sequencer holds RST, PRE and all four SH lines high
  for 100 cycles (5 us), so every hold cap tracks the reset level; frame 1 then starts on pair 1.
  Frame 1 has no read; the first reading, of frame 1, comes in frame 2. Outputs within 1 mV of
  their final values within 5 us of PD falling (row wake: 1.73 to 2.63 us over the corners in the
  CI run of c84c376).
- **Overload**: a photocurrent far above full scale never reads darker than full scale. VC is
  limited to about VDD - 0.35 V; the anti-eclipse guard (cells/eclipse.spice) stops the reset
  sample once VC passes about VREF + 0.1 V between RST falling and SHkR falling, so an overloaded
  frame reads high instead of near zero (at least 335.4 mV above full scale at every corner, row
  over_margin, in the CI run of c84c376, and 1.08 to 1.16 V at tt in the overload curve below);
  the pair held for its read is isolated from VC, and the frames after an overload read as before
  (row over_recover: at most 0.101 mV in that CI run).

## Figures

From the CI run of commit c84c376 (`bash .ci/run` in a fresh clone; README, "Results"): every
locked row of the specification and the project's own rows, at each corner where the row holds: tt
(1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res/cap high), ss_hot (ss, 1.71 V, 85 C, res/cap
high), ff_hot (ff, 1.89 V, 85 C, res/cap low). Where a bench prints several values at a corner,
the worst is given; "(missed)" marks a value outside its limit (only stretch rows, which gate
nothing). Rows at one corner are those the specification sets there (typical; power-down at
ff_hot; mismatch sigma over 30 fixed-seed samples at tt) or benches that no analog corner bears on
(logic, flow). "from" says what the figure comes from (see the top of this page); channel and
block runs simulate sample_bank and buffer_pair extracted and the other blocks as schematics. The
table is generated by tools/datasheet_table.py from that run's values: `python3
tools/datasheet_table.py "CI c84c376=CLONE/build/signoff/clear_frame/spec/values.csv"`.

| row | limit | tt | ss_cold | ss_hot | ff_hot | unit | from | run |
|---|---|---|---|---|---|---|---|---|
| fullscale_tt | 0.684 to 0.756 | 0.7016 |  |  |  | V | channel | CI c84c376 |
| fullscale | 0.612 to 0.828 | 0.7016 | 0.6162 | 0.616 | 0.8014 | V | channel | CI c84c376 |
| reset_step | <= 0.5 | 0.00944 | 0.06684 | 0.01639 | 0.1056 | mV | channel | CI c84c376 |
| settling | <= 180 | 93.53 | 129.7 | 110.7 | 107.1 | ns | channel | CI c84c376 |
| settling_stretch (stretch) | <= 120 | 93.53 | 129.7 (missed) | 110.7 | 107.1 | ns | channel | CI c84c376 |
| linearity | <= 3.6 | 0.2338 | 0.3912 | 0.4357 | 0.6137 | mV | channel (the model bench's run) | CI c84c376 |
| frame_mismatch | <= 3 | 0.3478 |  |  |  | mV | channel | CI c84c376 |
| active_power | <= 0.8 | 0.7157 |  |  |  | mW | channel | CI c84c376 |
| pd_current | <= 2 |  |  |  | 1.717 | uA | channel | CI c84c376 |
| read_noise | <= 250 | 234.9 |  |  |  | uV rms | estimate (.noise) | CI c84c376 |
| dynamic_range (stretch) | >= 72 | 69.73 (missed) |  |  |  | dB | model (its read noise: the estimate) | CI c84c376 |
| wake | <= 5 | 2.106 | 2.63 | 2.535 | 1.727 | us | channel | CI c84c376 |
| ctia_stability | >= 50 | 74.34 | 88.23 | 79.19 | 62.14 | deg | CTIA (schematic) | CI c84c376 |
| buffer_stability | >= 50 | 63.58 | 67.55 | 68.72 | 59.5 | deg | followers (extracted) | CI c84c376 |
| buffer_follow | <= 1.8 | 0.1962 | 0.08514 | 0.2223 | 0.3926 | mV | followers (extracted) | CI c84c376 |
| model_agreement | <= 7.2 | 0.4825 | 1.982 | 2.54 | 1.865 | mV | model against the channel | CI c84c376 |
| logic_bench | <= 0 | 0 |  |  |  | failures | sequencer and model (Icarus) | CI c84c376 |
| logic_reset | <= 0 | 0 |  |  |  | outputs | sequencer and model (Icarus) | CI c84c376 |
| flow_routed | <= 0 | 0 |  |  |  | violations | sequencer, routed | CI c84c376 |
| flow_slack_slow | >= 0 | 0.3548 |  |  |  | ns | sequencer, routed | CI c84c376 |
| flow_slack_fast | >= 0 | 0.1089 |  |  |  | ns | sequencer, routed | CI c84c376 |
| read_gain | >= 0.97 | 0.976 | 0.9771 | 0.976 | 0.9718 |  | bank, followers (extracted) | CI c84c376 |
| ctia_int_bw | >= 0.6 | 0.8002 | 0.9776 | 0.6954 | 0.6738 | MHz | CTIA (schematic) | CI c84c376 |
| first_frame | <= 1 | 0.021 | 0.02063 | 0.01512 | 0.02086 | mV | channel | CI c84c376 |
| wake_vc | <= 1 | 0.001505 | 0.02569 | 0.004481 | 0.0002556 | mV | channel | CI c84c376 |
| reset_step_full | <= 0.5 | 0.1245 | 0.08691 | 0.07541 | 0.1413 | mV | channel | CI c84c376 |
| kstep_pred | <= 0.5 | 0.1034 | 0.0814 | 0.1235 | 0.1655 | mV | followers (extracted) | CI c84c376 |
| kstep_match | <= 0.5 | 0.4858 |  |  |  | mV | followers (extracted) | CI c84c376 |
| follow_match | <= 1.8 | 1.065 |  |  |  | mV | followers (extracted) | CI c84c376 |
| over_margin | >= 0 | 373.4 | 401.9 | 335.4 | 387.2 | mV | channel | CI c84c376 |
| over_recover | <= 1 | 0.0347 | 0.04459 | 0.02528 | 0.1005 | mV | channel | CI c84c376 |
| eclipse_threshold | 65 to 160 | 100.6 | 106.8 | 113.5 | 92.7 | mV | guard (schematic) | CI c84c376 |
| eclipse_clear | >= 1.5 | 1.8 | 1.71 | 1.71 | 1.89 | V | guard (schematic) | CI c84c376 |
| column_offset (stretch) | <= 3 | 4.652 (missed) |  |  |  | mV | channel | CI c84c376 |
| model_fullscale | 0.612 to 0.828 | 0.7021 | 0.6147 | 0.6142 | 0.8034 | V | model | CI c84c376 |

The two drawn blocks' own configurations (kind analog, wholly extracted), from the CI run of
c84c376 (SIGNOFF PASS on both; DRC clean in KLayout's and Magic's decks, LVS matched):

| block | row | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| sample_bank | bank_hold droop_mv (a pair held 150 us) | <= 0.2 | 0.0000 | 0.0002 | 0.0073 | mV |
| sample_bank | bank_hold inj_diff_mv (injection, reset against signal) | <= 1.0 | 0.0105 | 0.0027 | 0.0095 | mV |
| buffer_pair | buffer_pm (lowest of six) | >= 50 | 63.6 | 67.6 | 59.5 | deg |

Other figures from the same run: column offset (the dark CDS level's sigma over 30 fixed-seed
samples, removed by fixed-pattern correction) 4.65 mV; active power 0.716 mW at tt (VDD only; the
sequencer's own rail is the flow's: 159 cells, 1,510 um^2 of standard cells on sky130hd, from the
release run of 8904677).

## The followers

buffer_pair's two followers (doc/followers.md gives the design's reasons): lvt PMOS and native
NMOS input pairs handed over by a current switch, each pair degenerated to about 110 uS, a
folded-cascode summing stage on wide poly resistors, a class-AB output on the 3 pF column line,
2 x 0.8 pF Miller caps.

| figure | value | from |
|---|---|---|
| supply current, both followers and their bias, inputs at VREF | 271 uA (0.49 mW at 1.8 V) | extracted pair, an op run at tt on c84c376's netlists (the architecture's budget is 130 uA a follower) |
| followers' noise, OUTS - OUTR from 1 kHz | 205 uV rms | estimate: noise bench at tt on the extracted pair, make datasheet-plots at 8d59d90 |
| slew, PMOS / native side | 22.5 / 20.5 V/us | schematic: the tail's and the top sources' currents over the Miller cap, from the design-time runs of attempt 5 (notes/failures.md) |
| phase margin on 3 pF, lowest | 59.5 deg (ff_hot), 52.9 deg at the ss -40 C res/cap low crossing | buffer_pm in the CI run of c84c376; make crossings at 8d59d90 |
| matching, 30 fixed-seed samples at tt, mean plus three sigma | kstep_pred 0.486 mV, the worse follower's track 1.065 mV, offsets sigma 2.7 and 3.1 mV | bufdc, CI run of c84c376 and make bufdc-mismatch at 8d59d90 |
| read gain with the bank, lowest | 0.9718 (ff_hot) | readgain, CI run of c84c376 |
| area | 234.3 x 161.3 um (37,786 um^2) for the pair and its bias | signoff/buffer_pair.toml, CI run of c84c376 |

## Curves

Made by `make datasheet-plots` (tools/datasheet_plots.py, committed with its output) from one run
of `signoff sim sweeps/datasheet.toml linearity read overload wake noise --corner tt -j 2` at
commit 8d59d90 (channel: core extracted, other blocks schematic; the captions' "+changes" were
records and documents being written while it ran, no circuit or bench). sweeps/datasheet.toml adds the
linearity and read decks, which CI no longer runs (the model bench and the frames bench measure
those rows), to the channel's configuration. Each PNG's caption names its run.

- CDS output against photocurrent and its deviation from the least-squares line (linearity deck,
  eight frames): 585.2 mV/nA, deviation at most 0.23 mV.

  ![CDS output against photocurrent](ds_cds_linearity.png)
- The read's settling: OUTS - OUTR from ST rising, a 1.2 nA frame into two 3 pF lines (read deck):
  within 1 mV of 0.7035 V after 93.6 ns.

  ![Read settling](ds_read_settling.png)
- Read-noise density by block, an estimate (noise bench: .noise of the CTIA while integrating with
  the CDS weight, the followers unweighted from 1 kHz; the hold caps' kT/C is inside the CTIA
  term): CTIA 114 uV, followers 205 uV, read noise 235 uV rms.

  ![Read-noise density by block](ds_noise.png)
- Wake-up from power-down (wake bench, the real sequence): OUTR, OUTS and VC from PD falling;
  outputs within 1 mV after 2.11 us (limit 5 us).

  ![Wake-up](ds_wake.png)
- Overload transfer (overload bench: 0.6, 1.2, 0.6, 1200, 0.6, 2.4, 5, 120 and 0.6 nA): every
  overloaded frame reads 1.08 to 1.16 V, at least 373 mV above full scale; the 0.6 nA frames read
  alike before and after (within 0.035 mV).

  ![Overload transfer](ds_overload.png)
- The drawn core (`make layout-png`, KLayout, from the GDS that `make layout` writes): the sample
  bank (184.4 x 153.9 um) and the follower pair (234.3 x 161.3 um).

  ![Sample bank](sample_bank.png)
  ![Buffer pair](buffer_pair.png)

## The real-number model

model/clear_frame.sv (module `clear_frame_model`) stands in for the transistors in chip
simulations. Its ports are the control pins as logic, the photocurrent as a real (amperes), and
VREF, VC, OUTR and OUTS as reals (volts). Its lines are the channel's equations: VC = VREF + V_OFF
+ Q / C_INT with Q the photocurrent and a dark current integrated from RST falling (after a short
lag), clipped at VC_MAX; the anti-eclipse guard's clamp of the reset sample at V_TRIP; each held
sample with its switch's injection; the read gain g(h) = G0 + G1 h of each side; each follower's
cubic transfer; and the read noise as a parameter (added to each read when NOISE_SEED > 0). Its
defaults are the block runs' values at tt; at another corner, run the model bench there and pass
the parameters it printed. The model bench (benches/model.py) makes the block runs at the corner
it runs (the CTIA's ramp, the read path, the guard, the noise decks), writes the parameters, runs
the model at eight photocurrents, 0.15 to 1.2 nA, and the channel on transistors at the same eight
(the linearity deck), and prints the largest difference (row model_agreement, 7.2 mV), the
transistors' linearity (row linearity) and 20 log10(0.72 V / read noise) (stretch row
dynamic_range); model_fs makes the same block runs and reads one 1.2 nA frame
from the model alone (row model_fullscale).

Agreement and the model's own full-scale reading, from `signoff sim signoff/clear_frame.toml model
model_fs --corner tt,ss_cold,ss_hot,ff_hot` at commit 057c2e8 (model against the channel on
transistors, core extracted, other blocks schematic; the transistors' full scale is the frames
bench's in the CI run of 347550e). This run predates the redesigned followers; with them, the CI run
of c84c376 gives model_agreement 0.48 to 2.54 mV and model_fullscale 0.614 to 0.803 V (the
datasheet's table above) and the read-noise estimate 234.9 uV at tt:

| corner | err_mv (limit 7.2) | worst at | model full scale | transistors' full scale | C_INT | VREF | read noise (estimate) | dr_db |
|---|---|---|---|---|---|---|---|---|
| tt | 0.58 | 1.2 nA | 0.7099 V | 0.7093 V | 150.1 fF | 0.2821 V | 202.4 uV | 71.0 |
| ss_cold | 1.96 | 0.90 nA | 0.6216 V | 0.6231 V | 171.0 fF | 0.3063 V | 160.6 uV | 73.0 |
| ss_hot | 2.44 | 0.90 nA | 0.6218 V | 0.6236 V | 171.0 fF | 0.3283 V | 209.7 uV | 70.7 |
| ff_hot | 2.36 | 1.2 nA | 0.8127 V | 0.8102 V | 130.8 fF | 0.2527 V | 248.6 uV | 69.2 |

The model's error is mostly a gain error of 0.3 to 0.4 % (the model reads low at ss, high at
ff_hot); its cause is not traced (the ramp run differs from the channel in its controls, sources
with 0.2 ns edges in place of the sequencer's bridges, and in VC's load, the bank without the
followers' read). The read path's fit leaves at most 0.92 mV at any level (readpath_fit_mv, ss_hot). The
dynamic range is a stretch row at tt alone (71.0 dB against 72: not met, listed).

## The sequencer's logic and flow

- **Self-checking bench** (tests/logic/logic_tb.sv; bench `logic`, row logic_bench): the sequencer
  around the model at its tt defaults for 14 frames of seeded random photocurrents (seed 7), with
  a power-down of 20 us after frame 5's read and a wake-up. Every reading is checked within 1 mV
  against its own frame (the line through two calibration frames at 0 and 1.2 nA), and every
  cycle against the switch rules: never PRE with ST, never ST of the pair being written, SH edges
  in order, no read in the first frame after a wake-up, every output but PD low in power-down.
  The planted fault (tests/faults/sequencer_reads_written_pair.patch: ST of the pair being
  written) gives 743 failures in a scratch copy.
- **Reset test** (tests/logic/reset_tb.sv; row logic_reset): rst_n asserted from time zero; any
  unknown output at any time, time zero included, is counted. The RTL before commit 7f12208 gave
  all nine outputs unknown until the first clock edge; the outputs are now gated by rst_n.
- **Flow** (flow/run.sh; rows flow_routed, flow_slack_slow, flow_slack_fast): the stock
  OpenROAD-flow-scripts flow on sky130hd at 20 MHz with CORNERS slow and fast, then OpenSTA one
  corner at a time (ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, 5% derate early and late, the
  flow's one nominal SPEF at both): no violation after detailed routing, worst slack 0.355 ns at the slow corner and 0.109 ns at the fast one (both hold paths; the worst setup slack at slow is 26.7 ns), 159 cells and 1,510 um^2 (fill and taps left out).

## Not met

Every row of the specification is built, and every binding row is met: the CI run of c84c376
ended SIGNOFF PASS on every configuration (the last release run, `signoff run
signoff/clear_frame.toml --release`, was of 8904677, before the followers' redesign; none was run
on the new followers). What is not met, from signoff/pending (each with its figure and run there):

- **Stretch rows** (printed, they gate nothing): dynamic_range reads 69.7 dB at tt against 72 (the
  model's read noise, 234.9 uV; 72 dB needs 181 uV); settling_stretch reads 129.7 ns at ss_cold
  against 120 (met at tt, ss_hot and ff_hot; the binding 180 ns row is met everywhere); the column
  offset is 4.65 mV sigma against 3 (all in the CI run of c84c376).
- **Under mismatch away from tt**: bufdc's kstep_pred over 30 fixed-seed samples, mean plus three
  sigma, reads 0.574 mV at ss_cold (schematic) and 0.52 to 0.54 mV at two crossings (doc/crossings.md)
  against 0.5; the row kstep_match is judged at tt, where it reads 0.486 mV. At tt the channel's own
  kstep under mismatch is within 0.5 mV in all 30 samples (worst 0.195 mV) and linearity within
  3.6 mV (worst 0.748 mV; doc/mismatch.md).
- **Targets of the architecture that no row judges**: the reset switch's leakage (1.6 pA at ff_hot
  against 1 pA), the CTIA's open-loop gain (78.5 dB at tt, 71.3 dB at ff_hot against 80 dB), the
  followers' noise (about 205 uV against 120), the followers' supply current (271 uA with their
  bias against 260), each follower's pair-to-pair offset difference
  (about 4.7 mV sigma by estimate against 2.5), the power-down budget (1.72 uA at ff_hot against
  1 uA; the row's 2 uA is met).
- **Sequencer**: en and rst_n have no synchroniser (drive them synchronous to clk); the flow's slacks
  are timed on one nominal-RC extraction at both corners; the model's reading would race a PRE that
  rises on ST's falling edge, which the sequencer never does.
- **CI time** is met: the CI run of c84c376 took 17.4 minutes on 8 cores and 99.5 core-minutes of
  CPU against the specification's 30-minute aim and the 200 core-minute budget (README, "Results").
