# clear-frame: datasheet

A readout-channel hard macro for one pixel of a SWIR linear-array sensor, on SKY130 with 1.8 V
devices: VDD 1.71 to 1.89 V, -40 to 85 C. Each 100 us frame it integrates the detector's
photocurrent (0 to 1.2 nA) for 90 us on a 0.147 pF capacitor (the specification's 0.15 pF less 2%,
which centres the drawn macro's full scale between its limits) while it reads out the previous frame,
and the reset noise of that capacitor still cancels: integration-while-read correlated double
sampling. Full scale is 0.72 V of differential output (OUTS - OUTR) for 1.2 nA.

Every figure below names the run that made it and what was simulated:
- **channel**: the whole channel on transistors, in ngspice, with the sequencer (rtl/sequencer.sv)
  co-simulated in Icarus, the detector's bench model on IN and a 3 pF line on each output. Every
  block (CTIA, reset switch, anti-eclipse guard, sample bank, followers, bias) is **extracted**
  from its drawn layout (capacitance only), each on its own; the wires between the blocks are not
  in these runs.
- **macro**: the drawn macro extracted whole (its blocks and the wires between them), in the same
  bench (signoff/macro.toml).
- **block**: one block's own bench on its extracted netlist (named in the table).
- **model**: the real-number model (model/clear_frame.sv), its parameters from block runs at the
  same corner on those netlists.
- **estimate**: the read noise, from .noise and the sampled kT/C terms (ngspice has no periodic
  noise analysis; its devices are silent in transient).

## Pins

Edges and places are the macro's LEF (`make layout` writes build/layout/clear_frame.lef with
the GDS; 252.59 x 559.19 um, origin at the lower left): every signal pin is a 0.6 um metal4 end
on the bottom or top edge; VDD and VSS are metal3 straps, 1.6 um wide, across the full width, so
that channels abut side by side.

| pin | dir | edge, place (um), layer | what |
|---|---|---|---|
| VDD, VSS | supply | left and right edges: VSS at y 8.0 to 9.6 and 388.3 to 389.9, VDD at y 10.0 to 11.6 and 390.3 to 391.9, metal3 (a third pair, VSS 220.4 to 222.0 and VDD 222.4 to 224.0, reaches the left edge only) | analog rail, 1.71 to 1.89 V |
| IN | in | bottom, x 200.7 to 201.3, metal4 | detector node, the CTIA's virtual ground (at VREF); photocurrent flows out of IN |
| VREF | out | bottom, x 53.5 to 54.1, metal4 | CTIA reference and detector common, 0.282 V at tt (0.23 to 0.34 V over corners and crossings); 0 V in power-down |
| IBIAS | in | bottom, x 11.2 to 11.8, metal4 | 10 uA reference current sourced into the pin |
| RST, SH1R, SH2R, PD, SH1S, SH2S, ST1, ST2, PRE | in | bottom, grouped at a 1 um pitch from x 242.8 (RST) to 251.4 (PRE), in that order, metal4 | the controls, below |
| PD | in | (above) | power-down, high = off |
| RST | in | (above) | CTIA reset, high = reset |
| SH1R, SH1S, SH2R, SH2S | in | (above) | sample lines of pair 1 and pair 2: the hold cap tracks VC while high, the falling edge samples |
| ST1, ST2 | in | (above) | read pair 1 or pair 2 onto the followers while high |
| PRE | in | (above) | holds both follower inputs at VREF while high; never high with ST1 or ST2 |
| OUTR, OUTS | out | top, x 25.3 to 25.9 (OUTR) and 211.4 to 212.0 (OUTS), metal4 | reset and signal column lines, 3 pF each; CDS output OUTS - OUTR > 0; pulled to VSS in power-down |

The control inputs come from the sequencer's rail (1.71 to 1.89 V, independent of VDD); every
switch gate is driven from VDD by the block's own inverters. The sequencer (rtl/sequencer.sv,
synthesisable SystemVerilog) has inputs clk (20 MHz), rst_n (low = reset: every output at once in
the power-down state, PD high and the rest low) and en (low = power-down), and drives the nine
control pins from flip-flops. en and rst_n are timed as synchronous to clk (flow/constraint.sdc):
drive them from the clock's domain, or synchronise them outside. Hold rst_n or en low until VDD is
up ("Modes", Power-up): the sequencer's rail does not follow VDD.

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
  read, settled within 180 ns of ST rising (row settling: at most 131.5 ns, at ss_cold, in the CI
  run of 4dd4731).
- **Power-down** (en low, or PD high at the pin): PD high and every other control low; VREF and
  both outputs at VSS, every mirror off, the hold caps' contents lost. Supply current at most 2 uA
  (row pd_current: 1.72 uA at ff_hot in the CI run of 4dd4731).
- **Power-up**: keep the channel in power-down (rst_n or en low, so PD is high) while VDD ramps,
  and release it only once VDD is within 1.71 to 1.89 V. Released during the ramp, the channel
  does not start: VREF stays far below its value long after the ramp and every reading is wrong
  (runs on transistors with VDD ramping, outside the sign-off, whose netlist, schematic or
  extracted, is not recorded; every project bench starts with VDD up).
- **Wake-up**: when en rises, PD falls and the sequencer holds RST, PRE and all four SH lines high
  for 100 cycles (5 us), so every hold cap tracks the reset level; frame 1 then starts on pair 1.
  Frame 1 has no read; the first reading, of frame 1, comes in frame 2. OUTS - OUTR is within
  1 mV of its final value within 5 us of PD falling (row wake, which takes each line's value 30 us
  after release as final: 1.93 to 4.14 us over the corners in the CI run of 4dd4731, the longest
  at ss_cold). Each line alone carries a slow tail of VREF and approaches its settled level over
  milliseconds, so at tt a line alone is not within 1 mV of its settled value 5 us after PD falls
  (runs on the macro extracted whole, outside the sign-off; no project bench watches past 30 us).
- **Overload**: a photocurrent far above full scale never reads darker than full scale. VC is
  limited to about VDD - 0.35 V; the anti-eclipse guard (cells/eclipse.spice) stops the reset
  sample once VC passes about VREF + 0.1 V between RST falling and SHkR falling, so an overloaded
  frame reads high instead of near zero (at least 316.5 mV above full scale at every corner, row
  over_margin, in the CI run of 4dd4731, and 1.08 to 1.16 V at tt in the overload curve below, a
  run of 8d59d90);
  the pair held for its read is isolated from VC, and the frames after an overload read as before
  (row over_recover: at most 0.101 mV in that CI run).

## Figures

From the CI run of commit 4dd4731 (`bash .ci/run` in a fresh clone; README, "Results"): every
locked row of the specification and the project's own rows, at each corner where the row holds: tt
(1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res/cap high), ss_hot (ss, 1.71 V, 85 C, res/cap
high), ff_hot (ff, 1.89 V, 85 C, res/cap low). Where a bench prints several values at a corner,
the worst is given; "(missed)" marks a value outside its limit. Rows at one corner are those the
specification sets there (typical; power-down at ff_hot; mismatch over 30 fixed-seed samples at
tt) or benches that no analog corner bears on (logic, flow). "from" says what the figure comes
from (see the top of this page); channel and block runs simulate every block extracted, each on
its own. The table is generated by tools/datasheet_table.py from that run's values: `python3
tools/datasheet_table.py "CI 4dd4731=CLONE/build/signoff/clear_frame/spec/values.csv"`. In that run
kstep_match, a project row, was missed (0.642 mV against 0.5; signoff/pending and "Not met" below
say why); every locked row was met.

| row | limit | tt | ss_cold | ss_hot | ff_hot | unit | from | run |
|---|---|---|---|---|---|---|---|---|
| fullscale_tt | 0.684 to 0.756 | 0.7149 |  |  |  | V | channel | CI 4dd4731 |
| fullscale | 0.612 to 0.828 | 0.7149 | 0.6294 | 0.6292 | 0.8143 | V | channel | CI 4dd4731 |
| reset_step | <= 0.5 | 0.02225 | 0.06345 | 0.00702 | 0.1089 | mV | channel | CI 4dd4731 |
| settling | <= 180 | 94.84 | 131.5 | 113.9 | 107.8 | ns | channel | CI 4dd4731 |
| settling_stretch (stretch) | <= 120 | 94.84 | 131.5 (missed) | 113.9 | 107.8 | ns | channel | CI 4dd4731 |
| linearity | <= 3.6 | 0.2914 | 0.3732 | 0.4304 | 0.6257 | mV | channel (the model bench's run) | CI 4dd4731 |
| frame_mismatch | <= 3 | 0.3351 |  |  |  | mV | channel | CI 4dd4731 |
| active_power | <= 0.8 | 0.7147 |  |  |  | mW | channel | CI 4dd4731 |
| pd_current | <= 2 |  |  |  | 1.724 | uA | channel | CI 4dd4731 |
| read_noise | <= 250 | 236.2 |  |  |  | uV rms | estimate (.noise) | CI 4dd4731 |
| dynamic_range (stretch) | >= 72 | 69.68 (missed) |  |  |  | dB | model (its read noise: the estimate) | CI 4dd4731 |
| wake | <= 5 | 3.029 | 4.142 | 2.763 | 1.934 | us | channel | CI 4dd4731 |
| ctia_stability | >= 50 | 73.65 | 87.44 | 78.29 | 61.73 | deg | CTIA (extracted) | CI 4dd4731 |
| buffer_stability | >= 50 | 63.58 | 67.55 | 68.72 | 59.5 | deg | followers (extracted) | CI 4dd4731 |
| buffer_follow | <= 1.8 | 0.1962 | 0.08514 | 0.2223 | 0.3926 | mV | followers (extracted) | CI 4dd4731 |
| model_agreement | <= 7.2 | 0.6565 | 1.993 | 2.527 | 1.967 | mV | model against the channel | CI 4dd4731 |
| logic_bench | <= 0 | 0 |  |  |  | failures | sequencer and model (Icarus) | CI 4dd4731 |
| logic_reset | <= 0 | 0 |  |  |  | outputs | sequencer and model (Icarus) | CI 4dd4731 |
| flow_routed | <= 0 | 0 |  |  |  | violations | sequencer, routed | CI 4dd4731 |
| flow_slack_slow | >= 0 | 0.3548 |  |  |  | ns | sequencer, routed | CI 4dd4731 |
| flow_slack_fast | >= 0 | 0.1089 |  |  |  | ns | sequencer, routed | CI 4dd4731 |
| read_gain | >= 0.97 | 0.976 | 0.9771 | 0.976 | 0.9718 |  | bank, followers (extracted) | CI 4dd4731 |
| ctia_int_bw | >= 0.6 | 0.7342 | 0.8865 | 0.6343 | 0.6237 | MHz | CTIA (extracted) | CI 4dd4731 |
| first_frame | <= 1 | 0.04047 | 0.02187 | 0.01524 | 0.02431 | mV | channel | CI 4dd4731 |
| wake_vc | <= 1 | 0.2791 | 0.2277 | 0.2925 | 0.2324 | mV | channel | CI 4dd4731 |
| reset_step_full | <= 0.5 | 0.1293 | 0.08675 | 0.05662 | 0.143 | mV | channel | CI 4dd4731 |
| kstep_pred | <= 0.5 | 0.1034 | 0.08141 | 0.1235 | 0.1655 | mV | followers (extracted) | CI 4dd4731 |
| kstep_match | <= 0.5 | 0.6421 (missed) |  |  |  | mV | followers (extracted) | CI 4dd4731 |
| follow_match | <= 1.8 | 1.437 |  |  |  | mV | followers (extracted) | CI 4dd4731 |
| over_margin | >= 0 | 359.3 | 386.7 | 316.5 | 371.4 | mV | channel | CI 4dd4731 |
| over_recover | <= 1 | 0.09998 | 0.04218 | 0.0256 | 0.101 | mV | channel | CI 4dd4731 |
| eclipse_threshold | 65 to 160 | 101.6 | 108.1 | 114.4 | 93.55 | mV | guard (extracted) | CI 4dd4731 |
| eclipse_clear | >= 1.5 | 1.8 | 1.71 | 1.71 | 1.89 | V | guard (extracted) | CI 4dd4731 |
| column_offset (stretch) | <= 3 | 4.684 (missed) |  |  |  | mV | channel | CI 4dd4731 |
| model_fullscale | 0.612 to 0.828 | 0.7155 | 0.6279 | 0.6274 | 0.8164 | V | model | CI 4dd4731 |

The blocks' own configurations and the macro's, each wholly extracted, are in "Layout" below (all
SIGNOFF PASS in the same run). Other figures from the same run: column offset (the dark CDS
level's sigma over 30 fixed-seed samples, removed by fixed-pattern correction) 4.68 mV; active
power 0.715 mW at tt (VDD only; the sequencer's own rail is the flow's: 159 cells, 1,510 um^2 of
standard cells on sky130hd, from the release run of 8904677); row wake reads 4.14 us at ss_cold
(2.63 us in the CI run of c84c376, when the CTIA, guard and bias were schematics; the drawn bias
block's VREF alone takes 2.78 us there to settle within 1 mV, its vref bench).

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
| matching, 30 fixed-seed samples at tt, mean plus three sigma | kstep_pred 0.642 mV (0.486 mV on another draw of the same followers), the worse follower's track 1.437 mV (1.065 mV), offsets sigma 2.7 and 3.1 mV | bufdc, CI runs of 4dd4731 (c84c376); offsets from make bufdc-mismatch at 8d59d90 |
| read gain with the bank, lowest | 0.9718 (ff_hot), on the two blocks alone; about 1.1% lower in the drawn macro | readgain, CI run of 4dd4731; the macro's extraction |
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
  OUTR, OUTS and OUTS - OUTR each within 1 mV of their value 30 us after release from 2.11 us on
  (limit 5 us; the plot's title calls them outputs).

  ![Wake-up](ds_wake.png)
- Overload transfer (overload bench: 0.6, 1.2, 0.6, 1200, 0.6, 2.4, 5, 120 and 0.6 nA): every
  overloaded frame reads 1.08 to 1.16 V, at least 373 mV above full scale; the 0.6 nA frames read
  alike before and after (within 0.035 mV).

  ![Overload transfer](ds_overload.png)
- The layouts are in "Layout" below.

## Layout

`make layout` runs each block's Magic script (layout/BLOCK.tcl, the kit's generators placed with
the matching that the block needs) and then layout/clear_frame.tcl, which reads the six blocks'
GDS, places them in one rectangle with the wires between them, and writes the macro's GDS and its
LEF (Magic) into build/layout/. Each block has a configuration of kind analog (signoff/BLOCK.toml)
that judges its DRC in KLayout's and Magic's decks, its LVS and one row on its extracted netlist;
signoff/macro.toml judges the macro's DRC, its LVS against cells/clear_frame.spice, its LEF and
the frames bench's full scale on the whole macro extracted. All seven ended SIGNOFF PASS in the CI
run of 4dd4731, and the figures in this table are from that run (extracted, each at tt / ss_cold
/ ff_hot).

| cell | width x height (um) | area (um^2) | drawn as | its row |
|---|---|---|---|---|
| ctia | 100.0 x 162.1 | 16,210 | input pair in two cross-coupled rows (ABBA over BAAB, 7.5/1.25 fingers) with tied end dummies; mirror XMN3/XMN4 interdigitated ABBA with end dummies; tail, load and bias diode in 5/4 units; Cc as six stacked m3/m4 MIM unit pairs (26.1 and 25.9 um, the m4 MIM flipped: R24) in a mirrored 3 x 2 array inside a ring of dummy MIM strips; Cint 8.325 um with its top contact on IN; IN and INN straight to the bottom edge between VSS shields | ctia_pm, lowest of the three feedback states: 73.6 / 87.4 / 61.7 deg (>= 50) |
| reset_switch | 29.7 x 15.4 | 456 | 0.6 um beside Cint: the switch and its half-width dummy next to Cint, the three inverters beyond; VSS between the IN and VC tracks | reset_offset (the reset level's injection on a kit MIM Cint, VC behind 2.2 kOhm): -0.230 / -0.230 / -0.130 mV (within 10) |
| eclipse | 28.6 x 47.5 | 1,361 | the comparator's pair in 2/1 units ABBA between dummies; the mirror in 2/1 units ABBA beside the second stage's units; RB a 28-column snake | eclipse_threshold 101.6 / 108.1 / 93.6 mV (65 to 160) |
| bias | 102.0 x 216.0 | 22,031 | NMOS mirror in twelve 4/8 units and four dummies, two rows with the diode units in the middle (each net common-centroid); PMOS mirror in 2/8 units, each row symmetric; VREF's 20 pF as eleven 30 um MIM units with CF in a 3 x 4 array | vref_v 0.2819 / 0.3064 / 0.2520 V (0.23 to 0.35); vref_wake_us 2.31 / 2.78 / 1.98 us (<= 3) |
| sample_bank | 184.4 x 153.9 | 28,385 | sixteen 0.5 pF units in a 4 x 4 common centroid inside a ring of dummies; the switches in one row | bank_hold droop 0.0000 / 0.0002 / 0.0073 mV (<= 0.2), inj_diff 0.0105 / 0.0027 / 0.0095 mV (<= 1) |
| buffer_pair | 234.3 x 161.3 | 37,786 | one follower drawn once and placed twice, mirrored; input pairs in cross-coupled common centroids | buffer_pm, lowest of six: 63.6 / 67.6 / 59.5 deg (>= 50) |
| clear_frame (the macro) | 252.6 x 559.2 | 141,246 | below | macro_fullscale 0.7075 / 0.6236 / 0.8050 V (0.612 to 0.828) |

The macro, from the bottom: the bias block, the CTIA and the reset switch in one row on the
bottom straps, the guard above the reset switch; the sample bank turned half round, its read
channel on top; the followers at the top, their outputs straight up to the top edge. IN leaves
the CTIA straight down to the bottom edge; the nine controls rise from the bottom-right corner in
one lane along the right edge to the reset switch, the guard and the bank; VREF, BIASC and PD run
in a channel under the blocks and in lanes beside them; each bank line reaches its follower's
input over metal5 (about 200 um; the two routes within 1 um of each other). The drawn wires
between the blocks add about 22 fF to each follower input (BINR 51.5 fF and BINS 53.3 fF in the
macro's extraction, against 28.9 fF in the bank's and the followers' own), 1.1% of the read gain: Cint is drawn 2% under 0.15 pF (0.147
pF with its contact's 3 fF) so that the macro's full scale sits near the middle of its limits at
both extremes.

Against a column pitch: the macro is 252.6 um wide, 10.1 pixels of a 25 um pitch (5.1 of 50 um).
A linear array with one channel per pixel at 25 um therefore needs eleven rows of macros, each
serving every eleventh pixel (about 6.2 mm of readout depth at 559 um a row), or a multiplexed
channel (the specification's later 256-channel array).

The extraction's cost, one frames run at tt (dark, 1.2 nA and dark frames; ngspice's counts):
schematic 1,579 equations, 3,937 accepted time points, 12,222 iterations; every block extracted
on its own (the channel's runs in CI) 2,624 equations, 4,149 points, 11,935 iterations; the
macro extracted whole 2,624 equations, 4,246 points, 12,117 iterations. These are design-time runs
(`signoff sim ... frames --corner tt`, with and without --schematic, and on signoff/macro.toml)
on the tree just before 4dd4731, with Cint at 8.42 um. Extraction adds 1,045 equations; the
accepted points rise by 5 to 8%.

PNGs (`make layout-png`, KLayout, from the GDS that `make layout` writes):

![The macro](clear_frame.png)
![CTIA](ctia.png)
![Reset switch](reset_switch.png)
![Guard](eclipse.png)
![Bias](bias.png)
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
bench's in the CI run of 347550e). This run predates the redesigned followers and the drawn CTIA,
guard and bias; with them, the CI run of 4dd4731 gives model_agreement 0.66 to 2.53 mV and
model_fullscale 0.627 to 0.816 V (the datasheet's table above) and the read-noise estimate
236.2 uV at tt:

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

Every row of the specification is built, and every locked row is met at every corner in the CI run
of 4dd4731, with every block extracted; the blocks' and the macro's own configurations ended
SIGNOFF PASS. The project's row kstep_match was missed in that run, so signoff/clear_frame.toml
ended SIGNOFF FAIL there and the row is now on the pending list (SIGNOFF OPEN); the last release
run, `signoff run signoff/clear_frame.toml --release`, was of 8904677, before the followers'
redesign and the drawn blocks. What is not met, from signoff/pending (each with its figure and run
there):

- **kstep_match** (project row): bufdc's kstep_pred over 30 fixed-seed samples at tt, mean plus
  three sigma, reads 0.642 mV against 0.5 (0.486 mV, met, in the CI run of c84c376). The followers
  are unchanged: drawing the bias block changed the netlist that the bench carries with them and
  with it which fixed-seed draws fall on the followers' devices (the same samples with the bias
  block's schematic read 0.486 mV again). The two runs are two draws of the same mismatch, and the
  followers do not meet 0.5 mV with margin. Away from tt: 0.574 mV at ss_cold (schematic) and 0.52
  to 0.54 mV at two crossings (doc/crossings.md). The channel's own kstep under mismatch at tt is
  within 0.5 mV in all 30 samples (worst 0.195 mV) and linearity within 3.6 mV (worst 0.748 mV;
  doc/mismatch.md, 8d59d90).
- **Stretch rows** (printed, they gate nothing): dynamic_range reads 69.7 dB at tt against 72 (the
  model's read noise, 236.2 uV; 72 dB needs 181 uV); settling_stretch reads 131.5 ns at ss_cold
  against 120 (met at tt, ss_hot and ff_hot; the binding 180 ns row is met everywhere); the column
  offset is 4.68 mV sigma against 3 (all in the CI run of 4dd4731).
- **The wires between the blocks**: the channel rows run on the blocks each extracted on its own;
  the macro whole is simulated only in its full-scale row (signoff/macro.toml), because the locked
  reset_step and settling rows name the bank and the followers, which the macro's flat netlist
  hides. The drawn wires add about 22 fF to each follower input, so the macro's read gain is about
  1.1% under readgain's figure (0.9718 at ff_hot on the two blocks alone, limit 0.97); Cint is sized
  for the macro's full scale. The model, whose read gain comes from the blocks alone, differs from
  the drawn macro by 7.975 mV at tt (a design-time run of the model bench with the macro as its
  transistor channel) against model_agreement's 7.2 mV; against the blocks-only channel that the
  row judges it is 0.66 to 2.53 mV.
- **Targets of the architecture that no row judges**: the reset switch's leakage (1.6 pA at ff_hot
  against 1 pA; drawn, Magic extracts more junction on IN than drawn), the CTIA's open-loop gain
  (78.8 dB at tt, 71.5 dB at ff_hot, extracted, against 80 dB) and its current (96.6 uA at tt
  against 95), VREF at the ss -40 C res/cap low crossing (0.2299 V against the 0.23 V floor), the
  followers' noise (about 205 uV against 120), the followers' supply current (271 uA with their
  bias against 260), each follower's pair-to-pair offset difference (about 4.7 mV sigma by
  estimate against 2.5), the power-down budget (1.72 uA at ff_hot against 1 uA; the row's 2 uA
  is met).
- **Sequencer**: en and rst_n have no synchroniser (drive them synchronous to clk); the flow's slacks
  are timed on one nominal-RC extraction at both corners; the model's reading would race a PRE that
  rises on ST's falling edge, which the sequencer never does.
- **CI time** is met: the CI run of 4dd4731 took 21.5 minutes on 8 cores and 127.4 core-minutes of
  CPU, and the run of 5984a9a (the same work, green) 25.8 minutes and 143.4 core-minutes, against
  the specification's 30-minute aim and the 200 core-minute budget (README, "Results").
