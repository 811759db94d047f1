# clear-frame

clear-frame is a readout-channel hard macro for a SWIR linear-array sensor, on SKY130 with 1.8 V
devices (VDD 1.71 to 1.89 V, -40 to 85 C). Each 100 us frame it integrates one detector's
photocurrent on a 0.15 pF capacitor while it reads the previous frame, and still cancels the reset
kT/C noise of that capacitor: integration-while-read correlated double sampling. A four-capacitor
ping-pong bank keeps each frame's reset sample and signal sample together on one pair, so a frame
is read during the next frame's integration against its own reset. Full scale is 0.72 V for 1.2 nA
over a 90 us window; the CDS output is the difference of two column lines, OUTS - OUTR.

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

| block | file | what |
|---|---|---|
| ctia | cells/ctia.spice | PMOS-input (lvt) two-stage Miller OTA, the 0.15 pF MIM Cint, and a limit on VC's swing (about VDD - 0.35 V) for overload |
| reset_switch | cells/reset_switch.spice | lvt NMOS across Cint with a half-width series dummy on IN |
| eclipse | cells/eclipse.spice | the anti-eclipse guard: a comparator on VC against VREF + 0.1 V that stops the reset sample of an overloaded frame (gates SH1R, SH2R) |
| sample_bank | cells/sample_bank.spice, layout/sample_bank.tcl (drawn) | four 2 pF MIM hold caps (four 0.5 pF units each, common centroid with a dummy ring), lvt transmission gates, a 49 kOhm tracking filter, a pair isolation gate for each pair |
| buffer_pair | cells/buffer_pair.spice, layout/buffer_pair.tcl (drawn) | two identical followers: lvt PMOS and native NMOS input pairs with a current-switch handover, folded-cascode summing, class-AB output; one follower drawn once and placed mirrored |
| bias | cells/bias.spice | the 10 uA reference mirrored to the blocks; VREF from 22.5 uA into a poly resistor with a 20 pF bypass, its output mirror's gates filtered (bypassed for 3.3 us after PD falls); power-down |
| clear_frame | cells/clear_frame.spice | the top: the macro's pins, wiring the blocks and the feedback wires (IN to the CTIA's inverting input, each follower's output to its inverting input) |
| sequencer | rtl/sequencer.sv | synthesisable SystemVerilog: frame timing, wake-up state, power-down, outputs in the power-down state from time zero while rst_n is low; co-simulated in every channel bench by ngspice's d_cosim (Icarus); through the stock OpenROAD flow by flow/run.sh |
| model | model/clear_frame.sv | the real-number model for chip simulations: the channel's equations, its parameters set by block runs at each corner (benches/model.py) |

The core (sample_bank and buffer_pair) is drawn by short Magic Tcl scripts that place the kit's
device generators and write each wire (`make layout`, into build/; no GDS is committed). Each has a
configuration of kind analog (signoff/sample_bank.toml, signoff/buffer_pair.toml: DRC in both
decks, LVS, and one row on the block alone), and the channel's configuration simulates their
extracted netlists (capacitance only). PNGs: doc/sample_bank.png, doc/buffer_pair.png (`make
layout-png`).

Benches are plain ngspice decks in benches/ (channel decks include benches/channel.inc: the bench
reference, the detector model, the 3 pF lines and the sequencer); benches/post.py,
benches/noise.py and benches/model.py (the model's block runs and its comparison with the
transistors) are the project's measurements, with their tests in tests/. The sequencer's logic
benches are in tests/logic/ (a self-checking bench around the model and an Icarus reset test), its
flow in flow/. The datasheet is doc/datasheet.md.

## Results

doc/datasheet.md gives every row at every corner (its table is made by tools/datasheet_table.py
from the release run's values), the pins, the timing, the modes, the main curves, the model and
what is not met. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res/cap high), ss_hot (ss,
1.71 V, 85 C, res/cap high), ff_hot (ff, 1.89 V, 85 C, res/cap low). **Netlists:** sample_bank and
buffer_pair are **extracted** from their layouts (capacitance only); the CTIA, reset switch,
anti-eclipse guard and bias block are **schematics** with estimated wire loads. signoff's own
table calls a row "met on the schematic" where any block of its bench is a schematic. Read noise
is an estimate (.noise plus the sampled kT/C terms; benches/noise.py), as the specification says.

**The release run.** `signoff run signoff/clear_frame.toml --release`, once, in a fresh clone of
commit 8904677 with an empty HOME (after `make rtl layout`), ended with the line:

    SIGNOFF PASS clear_frame: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Its checks: lock passed (the project's copy of the locked limits equals the lock); spec, 30 of 30
items passed (every locked row and the project's rows at every corner, including model_agreement,
logic_bench, logic_reset and the three flow rows; the stretch rows settling_stretch and
dynamic_range were printed as missed, and gate nothing); faults, 3 of 3 caught: the sequencer
reading the pair being written fails logic_bench (743 failures), Cint at twice its size fails
model_fullscale (0.31 to 0.40 V against 0.612 to 0.828, at every corner), the read-switch slip
fails reset_step (up to 45.0 mV); the Liberty checks are not applicable (no Liberty: the rows judge
the transistors). So every binding row is met; what stays in signoff/pending is stretch rows,
misses under mismatch outside CI, targets of the architecture that no row judges, and the CI time.

**CI.** `bash .ci/run` runs `make test`: the unit tests, then `signoff run` on each configuration in
signoff/ side by side (signoff/sample_bank.toml and signoff/buffer_pair.toml: the drawn blocks'
DRC, LVS and own rows), the pending list and the frames each bench simulated. The last CI run
recorded here is that of commit 347550e, before this issue's benches: exit 0, SIGNOFF OPEN on
signoff/clear_frame.toml (only the then unbuilt model, logic and flow rows failing, all pending),
SIGNOFF PASS on the two drawn blocks' configurations, 87 bench runs and 234.5 frames of 100 us,
82 minutes side by side on 8 cores. The release run above, signoff/clear_frame.toml alone, is the
size of this issue's CI for that configuration: 91 bench runs and 272.4 frames of 100 us in the spec check (65
minutes), and the three faults' 9 runs (28 minutes: the read-switch fault's four kstep runs, about 26
frames, two at a time), 93 minutes in all with the build, on 8 cores with nothing else running. Both are far past the
specification's 30-minute aim (listed as ci_time); where the time goes: a channel frame costs one
to two minutes of one core (the extracted core's matrix is a third larger than the schematic's,
the anti-eclipse guard and VC's limit add devices, the co-simulation guard adds steps after RST's
edges), and the channel benches need about 300 frames in all, darkpair's 30 mismatch samples,
overload (10 frames at each corner) and the model's channel runs (8 frames at each corner) the
most. The CI limit of 120 minutes must hold.

## Overload (design review R8, R12, R13, R17)

A photocurrent far past full scale must never read darker than full scale, and must not disturb the
frame held for its read or the frames after it.

- The CTIA limits VC to about VDD - 0.35 V (a PMOS on VC, referred to VDD by a 1/20 replica below a
  175 kOhm drop), so no switch of the bank, gate at VDD, ever sits at Vsg = 0.
- Each pair's sample switches hang on a node of their own that a gate joins to the tracking node
  only while that pair is written; a held pair sees VREF there, whatever VC does.
- The anti-eclipse guard (cells/eclipse.spice) compares VC with VREF + about 0.1 V from RST falling
  on, and once VC passes it holds SH1R and SH2R low at the bank until RST rises again: the reset
  sample of an overloaded frame stops near VREF + 0.1 V while its signal sample reaches VC's limit.
- IN falls below VSS in an overload (the detector's own junction takes the photocurrent once the
  CTIA clips); notes/failures.md says why that is harmless here and what would stop it.

The overload bench runs frames at 0.6, 1.2, 0.6, 1200, 0.6, 2.4, 5, 120 and 0.6 nA, each read in
the next frame, and prints over_margin_mv (the least overload reading less the 1.2 nA reading),
recover_mv (each later 0.6 nA reading against the first, including one read while the next frame is
overloaded) and in_min_v; eclipse_trip is the guard's block bench (its threshold and delay).

## Crossings and mismatch (outside CI)

- **Crossings** (doc/crossings.md, generated from five `signoff sim` runs; core extracted): every
  row is met at ss -40 C res/cap low, ff 85 C 1.71 V, and tt res/cap low and high; the nearest are
  buffer_stability 53.5 deg at ss -40 C res/cap low and ctia_int_bw 0.632 MHz at ff 85 C 1.71 V.
  The overload bench at ss -40 C res/cap low first stopped with a co-simulation time reversal; the
  bench's guard now also covers SHkR's fall after the anti-eclipse latch has fired (commit
  8636bdc), and it then read over_margin 326 mV and over_recover at most 0.11 mV there.
- **Mismatch** (doc/mismatch.md; 30 fixed-seed samples at tt for each bench, core extracted, from
  runs on 3f45cf1 and ccf21af): linearity stays within its 3.6 mV in every sample (worst 2.18 mV,
  median 0.65); the reset-step rejection misses its 0.5 mV in 8 of 30 samples (worst 1.14 mV,
  median 0.25; nominal 0.050 mV). The locked reset_step, judged without mismatch, is met, but the
  channel's reset-step rejection is not robust to mismatch. The cause (notes/failures.md): the
  followers' handover from the PMOS to the native pair spreads over the whole input range, so each
  follower's pair-to-pair offset difference becomes a gain error of about 0.13 % a mV. `make
  bufdc-mismatch` (notes/bufdc_mismatch.txt, 30 samples) shows it on the followers alone:
  follower offsets -23 to +26 mV at VREF, track_mv over buffer_follow's 1.8 mV in 16 of 30
  samples. Not mended; listed in signoff/pending.

## The drawn core

layout/sample_bank.tcl and layout/buffer_pair.tcl place the kit's device generators (Magic's
sky130 set-up) and write the wires; `make layout` runs them into build/layout/. Figures from
`signoff run` on each configuration of kind analog (extracted, capacitance only; the CI run of
bd2f735):

| block | area | wiring | DRC (KLayout, Magic) | LVS | its own row |
|---|---|---|---|---|---|
| sample_bank | 184.4 x 153.9 um (28,385 um^2) | 1,453 fF in all; each hold net 246 to 249 fF, within 2.7 fF of the others | 0, 0 | match | bank_hold: droop_mv at most 0.0073 mV (ff_hot; limit 0.2), inj_diff_mv at most 0.011 mV (limit 1.0) |
| buffer_pair | 191.9 x 123.3 um (23,652 um^2) | 1,690 fF in all; readgain's input capacitance 25.1 to 26.5 fF with both blocks extracted (CI) | 0, 0 | match | buffer_loop (buffer_pm >= 50 deg): at least 65.5 deg (ff_hot) |

- Sample bank: the sixteen 0.5 pF units in a 4 x 4 common centroid (rows ABCD, CDAB, BADC, DCBA:
  A CR1, B CS1, C CR2, D CS2) inside a ring of 20 dummy units on VSS; each hold net runs on its own
  metal4 line between VSS shields, every unit reaching it by a stub of one length; the switches in
  one row under the array with equal spans to each pair; the tracking resistor one kit PCell (0.69
  x 103 um). doc/sample_bank.md gives its figures in full.
- Buffer pair: one follower drawn once and placed twice, mirrored about the pair's axis, the shared
  bias between them; the input pairs interdigitated ABBA on a shared source, the mirrors and top
  sources in ABBA units, dummies at the row ends.
- Extraction is capacitance only. One frames run at tt (`signoff sim ... frames --corner tt`, commit
  54ec81b, counts from ngspice's rusage): extracted core 79,546 transient iterations, 37,391 accepted
  time points and 1,978 circuit equations, against 87,182, 37,213 and 1,488 on the schematic: the
  same number of steps with a matrix a third larger. With resistance as well (`parasitics = "rc"`
  on both blocks, a scratch copy of the same commit), one read run at tt (1.5 frames) had not
  finished after signoff's 30 minutes, where the same run with capacitance only takes a few
  minutes: CI cannot afford it, so resistance is not extracted, and whether it matters is not shown.

## Headroom at ss_cold, 1.71 V (design review R1)

For each input pair and switch, the input range where it conducts at ss_cold (ss, 1.71 V, -40 C,
res/cap high), from the operating points of benches/headroom.sp (schematic; `signoff sim
signoff/clear_frame.toml headroom --corner ss_cold --schematic`, one run, DC sweeps in 50 mV
steps; `make headroom` on commit 7edb8f6 gave the same switch peak, 12.45 kOhm at 0.9 V, and its
other tables were not compared again). The signal range there is VREF (0.31 V at ss_cold) to VREF + 0.72 V = 1.03 V, with margin
to VREF + 0.85 V = 1.16 V.

| pair or switch | conducts from | to | measure |
|---|---|---|---|
| follower PMOS (lvt) input pair | 0 V | 0.83 V | carries at least 10% of its 34 uA tail |
| follower native NMOS (nfet_03v3_nvt) input pair | 0.50 V | beyond 1.40 V (end of sweep) | carries at least 10% of the tail |
| follower S, both pairs together | 0.05 V | beyond 1.40 V | output within 1.1 mV of its input |
| CTIA PMOS (lvt) input pair, at its input common mode (the VREF pin) | 0.05 V | 0.89 V | VC - VREF within 1 mV in reset |
| sample, read and precharge transmission gates (one lvt size, NMOS 0.84/0.15, PMOS 1.68/0.35) | 0 V | beyond 1.50 V | on-resistance at most 12.5 kOhm (peak at 0.9 V) against 20 kOhm |

The followers' pairs overlap from 0.50 to 0.83 V and carry equal currents near 0.63 V, about VREF +
0.32 V: at this corner the handover lies close to mid-scale, which design review R9 asks to avoid;
it is listed in signoff/pending with the mismatch linearity run that would show its cost.

## Use

The project needs `signoff`, the machine's sign-off command (`signoff help`), with ngspice
(d_cosim with Icarus), Icarus Verilog, Magic and netgen (layout, extraction, LVS), KLayout (DRC,
PNGs), Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the sequencer's flow) and
the SKY130 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is on the pending list,
signoff/pending, which also holds every part of the specification not built yet.

The main bench, the whole channel at typical (a dark frame, a 1.2 nA frame, a dark frame):

    make frames

The drawn core (Magic, into build/layout/) and its PNGs:

    make layout
    make layout-png

The sequencer through the stock OpenROAD flow and OpenSTA at the slow and fast corners (about 3
minutes, outputs in build/flow/), and the datasheet's curves (the benches at tt, then PNGs in doc/;
installs Debian's python3-matplotlib when it is missing):

    make flow
    make datasheet-plots

One bench at one corner, e.g. the model against the transistors, or the logic benches:

    signoff sim signoff/clear_frame.toml model --corner tt
    signoff sim signoff/clear_frame.toml logic --corner tt

The tests, as CI runs them (the project's unit tests, then `signoff run` on each configuration in
signoff/ side by side, the pending list and the frames each bench simulated):

    make test

Sweeps too long for CI, each writing its record in doc/ (failures too): the crossings (each block's
shortest bench at four crossings, doc/crossings.md) and mismatch (linearity and kstep with 30
fixed-seed samples at tt, doc/mismatch.md); `make bank-mismatch` runs bank_hold with 20 samples on
the extracted bank (notes/bank_mismatch.txt) and `make bufdc-mismatch` bufdc with 30 samples on the
extracted followers (notes/bufdc_mismatch.txt):

    make crossings
    make mismatch
