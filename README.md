# clear-frame

clear-frame is a readout-channel hard macro for a SWIR linear-array sensor, on SKY130 with 1.8 V
devices (VDD 1.71 to 1.89 V, -40 to 85 C). Each 100 us frame it integrates one detector's
photocurrent on a 0.147 pF capacitor (0.15 pF less 2%: "The drawn channel") while it reads the
previous frame, and still cancels the reset kT/C noise of that capacitor: integration-while-read correlated double sampling (after Huang
Zhang-Cheng et al., "Low noise readout circuit for infrared focal plane array: in integration
while read", Journal of Infrared and Millimeter Waves, 30(4), 2011). A four-capacitor ping-pong
bank keeps each frame's reset sample and signal sample together on one pair, so a frame is read
during the next frame's integration against its own reset. Full scale is 0.72 V for 1.2 nA over a
90 us window; the CDS output is the difference of two column lines, OUTS - OUTR.

```
          RST               SH1R SH1S SH2R SH2S           ST1 ST2 PRE
           |                       |                           |
IN --+--[Cint 0.15p]--+    +-------v---------+          +------v------+
     | [reset sw+dummy]    | pair 1: CR1 CS1 |  BINR -->| follower R  |--> OUTR (3 pF line)
     +--|-\  CTIA OTA  |VC>| pair 2: CR2 CS2 |  BINS -->| follower S  |--> OUTS (3 pF line)
VREF ---|+/------------+   |  2 pF each, VSS |          +-------------+
        ^                  +-----------------+               buffer_pair
IBIAS->[bias: mirror, VREF, PD] --> bias lines                  PD -> every block
```

## Results

The last CI run, of commit 5984a9a (the same circuits, benches and configurations as 4dd4731, with
kstep_match on signoff/pending and these documents): `bash .ci/run` in a fresh clone with an empty
HOME and CI=true exited 0 in 25 minutes 47 seconds of wall time and 143.4 core-minutes of CPU (user
141.6, system 1.9; the budget is 200), with the same 159 bench runs and 943,464 accepted time
points and every figure equal to the run of 4dd4731 below. Seven configurations ended `SIGNOFF
PASS`; signoff/clear_frame.toml ended `SIGNOFF OPEN`, its one failure, kstep_match, on the pending
list. The two runs' CPU differ by 16 core-minutes for the same counted work: the machine is shared.

From the CI run of commit 4dd4731: `bash .ci/run` in a fresh clone with an empty HOME and CI=true,
on an 8-core machine with nothing else running. It took 21 minutes 30 seconds of wall time and
127.4 core-minutes of CPU (user 125.6, system 1.8; the budget is 200). Seven configurations ended
`SIGNOFF PASS`: the six blocks' (signoff/ctia.toml, reset_switch.toml, eclipse.toml, bias.toml,
sample_bank.toml, buffer_pair.toml: DRC, LVS and each block's row; the CTIA's and the bank's
layout faults caught) and the macro's (signoff/macro.toml: DRC, LVS, LEF and its full scale on the
whole macro extracted). signoff/clear_frame.toml passed its lock, its three faults and 31 of its 32
rows: the project row kstep_match read 0.642 mV against 0.5 on a new draw of the same followers'
mismatch, so that run exited 2 with SIGNOFF FAIL; the row is now on signoff/pending with its
reason (below, and the datasheet's "Not met"). In every channel run each block is extracted from
its layout (capacitance only), each on its own; "from" says what each figure simulates.

| row | limit | worst over the corners | at | from |
|---|---|---|---|---|
| reset_step | <= 0.5 mV | 0.109 mV | ff_hot | channel |
| settling | <= 180 ns | 131.5 ns | ss_cold | channel |
| linearity | <= 3.6 mV | 0.626 mV | ff_hot | channel (the model bench's run) |
| frame_mismatch | sigma <= 3 mV | 0.335 mV | tt, 30 samples | channel |
| active_power | <= 0.8 mW | 0.715 mW | tt | channel |
| pd_current | <= 2 uA | 1.72 uA | ff_hot | channel |
| read_noise | <= 250 uV rms | 236.2 uV | tt | estimate (.noise and kT/C) |
| fullscale | 0.612 to 0.828 V | 0.629 V | ss_hot | channel |
| fullscale_tt | 0.684 to 0.756 V | 0.715 V | tt | channel |
| macro_fullscale | 0.612 to 0.828 V | 0.624 V | ss_cold | the macro extracted whole |
| wake | <= 5 us | 4.14 us (OUTR, OUTS and OUTS - OUTR each within 1 mV of their value 30 us after release) | ss_cold | channel |
| ctia_stability | >= 50 deg | 61.7 deg | ff_hot | CTIA (extracted) |
| buffer_stability | >= 50 deg | 59.5 deg | ff_hot | followers (extracted) |
| buffer_follow | <= 1.8 mV | 0.393 mV | ff_hot, 1.71 V | followers (extracted) |
| model_agreement | <= 7.2 mV | 2.53 mV | ss_hot | model against the channel |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | sequencer (Icarus) |
| flow_routed, flow_slack_slow, flow_slack_fast | 0 violations, slack >= 0 | 0; 0.355 ns; 0.109 ns | slow, fast | sequencer, routed |

The first seven are the specification's binding rows. The stretch rows are printed and missed:
settling within 120 ns (131.5 ns at ss_cold; met at the other three corners), the dynamic range
(69.7 dB against 72: the followers are noisy) and the column offset (4.68 mV sigma against 3).
Of the project's own rows, kstep_match (bufdc's kstep_pred over 30 fixed-seed samples at tt, mean
plus three sigma) read 0.642 mV against 0.5: the followers and the bench are unchanged since the
CI run of c84c376 (0.486 mV), but the drawn bias block changed the netlist that the bench carries
with the followers and with it which draws fall on their devices (the same samples with the bias
block's schematic read 0.486 mV again); the followers do not meet the row with margin
(signoff/pending). Every other project row is met: follow_match 1.437 mV (limit 1.8), read_gain
0.9718 at ff_hot (limit 0.97), ctia_int_bw 0.624 MHz at ff_hot (limit 0.6), reset_step_full
0.143 mV, over_margin 316.5 mV at ss_hot, over_recover 0.101 mV at ff_hot; doc/datasheet.md gives
every row at every corner. The planted faults were caught: the sequencer reading the pair being
written fails logic_bench, the read switch on the other pair fails read_gain, Cint at twice its
size (schematic and layout) fails model_fullscale, a bank unit on the wrong hold cap and a Cc unit
left open each fail their block's LVS.

What the sign-off simulated, as CI printed it:

| configuration | bench | runs | frames of 100 us | accepted time points |
|---|---|---|---|---|
| clear_frame | darkpair | 30 | 77.4 | 87,737 |
| clear_frame | kstep | 4 | 50.3 | 60,685 |
| clear_frame | overload | 4 | 38.3 | 46,913 |
| clear_frame | model | 4 | 34.3 | 223,694 |
| clear_frame | frames | 4 | 14.3 | 16,594 |
| clear_frame | bufdc | 64 | 105.0 | 53,184 |
| clear_frame | model_fs | 4 | 3.6 | 182,638 |
| clear_frame | readgain | 4 | 2.1 | 25,709 |
| clear_frame | wake | 4 | 1.4 | 2,651 |
| clear_frame | pdown | 1 | 0.3 | 647 |
| clear_frame | eclipse_trip | 4 | 0 | 72,277 |
| clear_frame | ctia_loop, buffer_loop, noise, logic, flow | 11 | 0 | 0 |
| macro | frames | 3 | 10.7 | 12,784 |
| eclipse | eclipse_trip | 3 | 0 | 54,208 |
| bias | vref | 3 | 0 | 4,824 |
| sample_bank | bank_hold | 3 | 0 | 98,919 |
| ctia, reset_switch, buffer_pair | ctia_loop, reset_inj, buffer_loop | 9 | 0 | 0 |
| all | | 159 | 337.8 | 943,464 |

CPU rose from 99.5 core-minutes in the CI run of c84c376: every channel run now carries the CTIA,
guard and bias extracted as well, and five configurations are new (the four blocks' and the
macro's, with its three whole-macro frames runs and the CTIA's layout fault).

The model benches' points are mostly their block runs (the CTIA's ramp, the read path and the
guard, with maximum steps of 20, 10 and 2 ns), which the channel's long steps do not reach.

## Use

The project needs `signoff`, the machine's sign-off command (`signoff help`), with ngspice
(d_cosim with Icarus), Icarus Verilog, Magic and netgen, KLayout, Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list, signoff/pending, which also holds every part of the specification not built yet.

    make test            # as CI runs it: unit tests, signoff run on each configuration, the pending list
    make frames          # the main bench: dark, 1.2 nA and dark frames at typical
    make layout          # every block and the macro, GDS and the macro's LEF, into build/layout/ (Magic)
    make layout-png      # their PNGs in doc/
    make flow            # the sequencer through the stock OpenROAD flow, timed at slow and fast
    make datasheet-plots # the datasheet's curves, benches at tt
    signoff sim signoff/clear_frame.toml model --corner tt

Sweeps too long for CI write their records, failures too: `make crossings` (doc/crossings.md),
`make mismatch` (doc/mismatch.md), `make bank-mismatch` (notes/bank_mismatch.txt) and `make
bufdc-mismatch` (notes/bufdc_mismatch.txt).

## Blocks

| block | file | what |
|---|---|---|
| ctia | cells/ctia.spice, layout/ctia.tcl (drawn) | PMOS-input (lvt) two-stage Miller OTA with Cc as six stacked m3/m4 MIM unit pairs, the MIM Cint (0.147 pF with its contact), and a limit on VC's swing (about VDD - 0.35 V) for overload |
| reset_switch | cells/reset_switch.spice, layout/reset_switch.tcl (drawn) | lvt NMOS across Cint with a half-width series dummy on IN, drawn beside Cint |
| eclipse | cells/eclipse.spice, layout/eclipse.tcl (drawn) | the anti-eclipse guard: a comparator on VC against VREF + 0.1 V that stops the reset sample of an overloaded frame |
| sample_bank | cells/sample_bank.spice, layout/sample_bank.tcl (drawn) | four 2 pF MIM hold caps in a common centroid with a dummy ring, lvt transmission gates, a 49 kOhm tracking filter, a pair isolation gate for each pair |
| buffer_pair | cells/buffer_pair.spice, layout/buffer_pair.tcl (drawn) | two identical followers with lvt PMOS and native NMOS input pairs (degenerated, handed over at constant gm by a current switch, the PMOS pair's well on a replica follower of its input), folded-cascode summing on wide poly resistors and a class-AB output, drawn once and placed mirrored; doc/followers.md gives the reasons |
| bias | cells/bias.spice, layout/bias.tcl (drawn) | the 10 uA reference mirrored to the blocks, VREF from 22.5 uA into a poly resistor with a 20 pF bypass, power-down |
| clear_frame | cells/clear_frame.spice, layout/clear_frame.tcl (drawn) | the top: the macro's pins and the wires between the blocks; the macro's GDS and LEF |
| sequencer | rtl/sequencer.sv | synthesisable SystemVerilog: frame timing, wake-up, power-down; co-simulated in every channel bench |
| model | model/clear_frame.sv | the real-number model, its parameters from block runs at each corner (benches/model.py) |

The datasheet is doc/datasheet.md; doc/review.md says what shows each design-review finding, and
notes/failures.md keeps each design failure with its cause and fix.

## How the channel is simulated

The channel benches are plain ngspice decks that include benches/channel.inc: the bench reference,
the detector model, the 3 pF column lines and the sequencer, co-simulated in Icarus through d_cosim.
Icarus cannot step back, so the decks keep d_cosim from ever cutting an analog step: the
sequencer's outputs reach the circuit 401 ns after their clock edge, longer than the 400 ns maximum
step, and the enable comes that much earlier, so every edge keeps its time. A second copy of the
sequencer, run 10 cycles ahead inside the co-simulated wrapper (rtl/sequencer_cosim.sv, bench only),
starts a 40 ns breakpoint oscillator about two cycles before each output edge, so that no analog
step spans two clock edges where an output changes; the same oscillator ticks every 5 ns for about
290 ns after ST rises, where the read's settling is measured. Elsewhere the step is set by
ngspice's truncation error alone. One frames run at tt on the extracted core makes 4,036 accepted
time points, where the earlier 20 ns step and 2 ns guard made 37,436; notes/failures.md compares
each channel figure before and after.

## Overload

A photocurrent far past full scale never reads darker than full scale and does not disturb the frame
held for its read or the frames after it. The CTIA limits VC to about VDD - 0.35 V; each pair's
sample switches hang on a node of their own that a gate joins to the tracking node only while that
pair is written; and the anti-eclipse guard stops the reset sample of an overloaded frame near VREF
+ 0.1 V while its signal sample reaches VC's limit. The overload bench runs frames at 0.6, 1.2, 0.6,
1200, 0.6, 2.4, 5, 120 and 0.6 nA, each read in the next frame. IN falls below VSS in an overload;
notes/failures.md says why that is harmless here and what would stop it.

## Crossings and mismatch

`make crossings` at commit 8d59d90 (doc/crossings.md, core extracted) ran every block's shortest
bench at ss -40 C res/cap low, ff 85 C 1.71 V and tt with res/cap low and high, without a time
reversal. Every binding and project row that those benches carry is met there but kstep_match
(below); the nearest are buffer_stability (52.9 deg at ss -40 C res/cap low), read_gain (0.9715
at ff 85 C 1.71 V) and ctia_int_bw (0.632 MHz at ff 85 C 1.71 V). The stretch settling is met at
all four (at most 114.2 ns); dynamic_range is missed at all four (68.0 to 70.3 dB), and
fullscale_tt's band, which the specification sets at tt, does not apply at the crossings, where
fullscale stays within its band.

The followers were redesigned so that their offsets stay offsets (doc/followers.md). The
mismatch sweep (`make mismatch` at 8d59d90, doc/mismatch.md, 30 fixed-seed samples at tt, core
extracted) finds the reset-step rejection within 0.5 mV in every sample (worst 0.195 mV; mean plus
three sigma of each sample's worst 0.234 mV; 1.14 mV worst with the old followers) and linearity
within 3.6 mV (worst 0.748 mV). `make bufdc-mismatch` (notes/bufdc_mismatch.txt, same commit)
gives the followers alone: kstep_pred mean plus three sigma 0.474 and 0.486 mV at 1.71 and 1.8 V,
the worse follower's track 1.06 mV, follower offsets sigma 2.7 and 3.1 mV. Away from tt, bufdc's
kstep_pred under mismatch reaches 0.52 to 0.57 mV at ss_cold and two crossings (listed in
signoff/pending).

## The drawn channel

Every block is drawn by a short Magic Tcl script that places the kit's device generators with
the matching the block needs and writes each wire; each has a configuration of kind analog (DRC
in KLayout's and Magic's decks, LVS, one row on the block alone), and the channel's benches
simulate their extracted netlists, capacitance only. layout/clear_frame.tcl places the six blocks
in the macro, 252.6 x 559.2 um: IN on the bottom edge, OUTR and OUTS on the top edge, the nine
controls grouped at the bottom-right corner, VDD and VSS straps across the full width so that
channels abut side by side; `make layout` writes its GDS and LEF. signoff/macro.toml judges the
macro's DRC, its LVS against cells/clear_frame.spice, its LEF and the frames bench's full scale on
the whole macro extracted. From the CI run of 4dd4731, each configuration SIGNOFF PASS:

| cell | size (um) | area (um^2) | its row, extracted, tt / ss_cold / ff_hot |
|---|---|---|---|
| ctia | 100.0 x 162.1 | 16,210 | ctia_pm 73.6 / 87.4 / 61.7 deg (>= 50) |
| reset_switch | 29.7 x 15.4 | 456 | reset_offset -0.230 / -0.230 / -0.130 mV (within 10) |
| eclipse | 28.6 x 47.5 | 1,361 | eclipse_threshold 101.6 / 108.1 / 93.6 mV (65 to 160) |
| bias | 102.0 x 216.0 | 22,031 | vref_v 0.282 / 0.306 / 0.252 V; vref_wake_us 2.31 / 2.78 / 1.98 us (<= 3) |
| sample_bank | 184.4 x 153.9 | 28,385 | bank_hold droop at most 0.0073 mV, inj_diff at most 0.0105 mV |
| buffer_pair | 234.3 x 161.3 | 37,786 | buffer_pm 63.6 / 67.6 / 59.5 deg (>= 50) |
| clear_frame, the macro | 252.6 x 559.2 | 141,246 | macro_fullscale 0.7075 / 0.6236 / 0.8050 V (0.612 to 0.828) |

The channel rows in signoff/clear_frame.toml run on the blocks each extracted on its own: the
locked reset_step and settling rows name sample_bank and buffer_pair, which the macro's flat
netlist hides. The wires between the blocks are simulated in the macro's own row only; they add
about 22 fF to each follower input, 1.1% of the read gain, so Cint is drawn 2% under 0.15 pF
(0.147 pF with its contact) to keep the macro's full scale near the middle of its limits. The
datasheet's "Layout" gives each block's matching, the floor plan, the macro against a column pitch
and the extraction's cost; the PNGs are doc/BLOCK.png and doc/clear_frame.png. doc/sample_bank.md
gives the bank's figures in full. Resistance is not extracted: one read run with it had not
finished after 30 minutes.

## Headroom at ss_cold, 1.71 V

From benches/headroom.sp (`make headroom`, schematic, one run, DC sweeps in 50 mV steps at commit
8d59d90), the input range where each pair and switch conducts; the signal runs from VREF (0.31 V)
to VREF + 0.72 V, with margin to VREF + 0.85 V.

| pair or switch | conducts from | to | measure |
|---|---|---|---|
| follower PMOS (lvt) input pair | 0 V | 0.77 V | carries at least 10% of its 35 uA tail |
| follower native NMOS (nfet_03v3_nvt) input pair | 0.26 V | beyond 1.40 V (end of sweep) | carries at least 10% of the tail |
| follower S, both pairs together | 0 V | beyond 1.40 V | output within 0.8 mV of its input |
| CTIA PMOS (lvt) input pair, at its input common mode (the VREF pin) | 0.05 V | 0.89 V | VC - VREF within 1 mV in reset |
| sample, read and precharge transmission gates | 0 V | beyond 1.50 V | on-resistance at most 12.5 kOhm (peak at 0.9 V) against 20 kOhm |

The followers' pairs carry equal currents near 0.53 V, about VREF + 0.22 V: the handover slides
over the whole range by design, the two pairs' gm made about equal by their source resistors, so
that the summing stage's mismatch stays nearly an offset; what it leaves under mismatch is in "Crossings and mismatch" above.
