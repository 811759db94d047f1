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
| sequencer | rtl/sequencer.sv | synthesisable SystemVerilog: frame timing, wake-up state, power-down; co-simulated in every channel bench by ngspice's d_cosim (Icarus) |

The core (sample_bank and buffer_pair) is drawn by short Magic Tcl scripts that place the kit's
device generators and write each wire (`make layout`, into build/; no GDS is committed). Each has a
configuration of kind analog (signoff/sample_bank.toml, signoff/buffer_pair.toml: DRC in both
decks, LVS, and one row on the block alone), and the channel's configuration simulates their
extracted netlists (capacitance only). PNGs: doc/sample_bank.png, doc/buffer_pair.png (`make
layout-png`).

Benches are plain ngspice decks in benches/ (channel decks include benches/channel.inc: the bench
reference, the detector model, the 3 pF lines and the sequencer); benches/post.py and
benches/noise.py are the project's measurements, with their tests in tests/.

## Results

Figures of the CI run of commit 247f259 (`make test` in a fresh clone: `signoff run
signoff/clear_frame.toml`, SIGNOFF OPEN), all from the **schematic** (no block is drawn yet; wire
loads estimated), at the corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
-40 C, res/cap high), ss_hot (ss, 1.71 V, 85 C, res/cap high), ff_hot (ff, 1.89 V, 85 C, res/cap
low). Where a bench prints several values at a corner, the worst is given. Read noise is an
estimate (.noise plus the sampled kT/C terms; benches/noise.py), as the specification says.

| row | limit | tt | ss_cold | ss_hot | ff_hot | unit |
|---|---|---|---|---|---|---|
| fullscale_tt (frames) | 0.684 to 0.756 | 0.713 | | | | V |
| fullscale (frames) | 0.612 to 0.828 | 0.713 | 0.626 | 0.627 | 0.814 | V |
| reset_step (kstep, mid-scale) | <= 0.5 | 0.099 | 0.026 | 0.057 | 0.097 | mV |
| settling (read) | <= 180 | 112 | 128 | 126 | 99 | ns |
| settling_stretch (read, stretch) | <= 120 | 112 | 128 (missed) | 126 (missed) | 99 | ns |
| linearity | <= 3.6 | 0.112 | 0.204 | 0.054 | 0.217 | mV |
| frame_mismatch (darkpair, sigma of 30 fixed-seed samples) | <= 3 | 0.040 | | | | mV |
| active_power | <= 0.8 | 0.666 | | | | mW |
| pd_current (pdown) | <= 2 | | | | 1.456 | uA |
| read_noise (estimate) | <= 250 | 204.5 | | | | uV rms |
| wake | <= 5 | 2.14 | 2.67 | 2.59 | 1.75 | us |
| ctia_stability (lowest of three states) | >= 50 | 74.4 | 88.3 | 79.2 | 62.2 | deg |
| buffer_stability (lowest of six) | >= 50 | 66.4 | 69.5 | 71.2 | 65.4 | deg |
| buffer_follow (bufdc at 1.71 V) | <= 1.8 | 0.342 | 0.187 | 0.521 | 0.655 | mV |
| read_gain (project row) | >= 0.97 | 0.987 | 0.989 | 0.988 | 0.985 | |
| ctia_int_bw (project row) | >= 0.6 | 0.800 | 0.978 | 0.696 | 0.674 | MHz |
| first_frame (project row) | <= 1 | 0.096 | 0.0005 | 0.065 | 0.011 | mV |
| wake_vc (project row) | <= 1 | 0.0005 | 0.025 | 0.004 | 0.0005 | mV |
| reset_step_full (project row, kstep at 1.2 nA) | <= 0.5 | 0.070 | 0.034 | 0.061 | 0.030 | mV |
| kstep_pred (project row, bufdc at 1.71 V) | <= 0.5 | 0.144 | 0.099 | 0.205 | 0.190 | mV |
| model_agreement, dynamic_range (stretch), logic_bench, logic_reset, flow_routed, flow_slack_slow, flow_slack_fast | | not built | | | | |

The planted fault (tests/faults/read_switch_other_pair.patch: pair 2's reset-cap read switch wired
to pair 1's cap) fails reset_step in the same run (signoff's faults check passed); at tt alone it
read 39.6 mV (`signoff sim ... kstep --corner tt` on a patched copy, one run). The run simulated
73 bench runs and about 196 frames of 100 us (tools/frames_simulated.py; the fault's four kstep
runs are not counted there). What is not built or not met is in signoff/pending.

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

## Headroom at ss_cold, 1.71 V (design review R1)

For each input pair and switch, the input range where it conducts at ss_cold (ss, 1.71 V, -40 C,
res/cap high), from the operating points of benches/headroom.sp (schematic; `signoff sim
signoff/clear_frame.toml headroom --corner ss_cold --schematic`, one run, DC sweeps in 50 mV
steps). The signal range there is VREF (0.31 V at ss_cold) to VREF + 0.72 V = 1.03 V, with margin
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
(d_cosim with Icarus), Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is on the pending list,
signoff/pending, which also holds every part of the specification not built yet.

The main bench, the whole channel at typical (a dark frame, a 1.2 nA frame, a dark frame):

    make frames

The tests, as CI runs them (the project's unit tests, then `signoff run` on each configuration in
signoff/, the pending list and the frames each bench simulated):

    make test
