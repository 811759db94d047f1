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
| ctia | cells/ctia.spice | PMOS-input (lvt) two-stage Miller OTA and the 0.15 pF MIM Cint |
| reset_switch | cells/reset_switch.spice | lvt NMOS across Cint with a half-width series dummy on IN |
| sample_bank | cells/sample_bank.spice | four 2 pF MIM hold caps (four 0.5 pF units each), lvt transmission gates, a 48 kOhm tracking filter |
| buffer_pair | cells/buffer_pair.spice | two identical followers: lvt PMOS and native NMOS input pairs with a current-switch handover, folded-cascode summing, class-AB output |
| bias | cells/bias.spice | the 10 uA reference mirrored to the blocks, VREF (22.5 uA into a poly resistor, 20 pF bypass), power-down |
| clear_frame | cells/clear_frame.spice | the top: the macro's pins, wiring the five blocks |
| sequencer | rtl/sequencer.sv | synthesisable SystemVerilog: frame timing, wake-up state, power-down; co-simulated in every channel bench by ngspice's d_cosim (Icarus) |

Benches are plain ngspice decks in benches/ (channel decks include benches/channel.inc: the bench
reference, the detector model, the 3 pF lines and the sequencer); benches/post.py and
benches/noise.py are the project's measurements, with their tests in tests/.

## Results

RESULTS_TABLE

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
