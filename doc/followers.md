# The followers: why they are built as they are

The two followers of buffer_pair (cells/buffer_pair.spice) carry the channel's matching: the
reset-step rejection, buffer_follow, the column offset and most of the read noise. This page gives
the reasons for the redesigned follower with the numbers that chose it. Every figure here is from
the schematic at tt unless it says otherwise, from `signoff sim` runs made while designing
(notes/failures.md, "Followers that keep offsets as offsets", has each attempt); the rows judged on
the extracted pair are in the datasheet.

## The choice: a handover, not one pair

The architecture ("Followers that keep offsets as offsets") offers one input pair over the whole
range, or a handover at constant total gm with pairs whose offset difference is small. One pair
alone does not reach: at ss, -40 C and 1.71 V the lvt PMOS pair stops near 0.83 V (0.9 V with the
new pair, headroom bench at ss_cold) while VC reaches VREF + 0.85 V; the native pair needs about
0.45 V at ss_cold with a tail in moderate inversion (the new follower's native pair carries 10% of its
tail near 0.25 V there, in weak inversion, with the PMOS pair still carrying 85%) while the range starts
near 0.18 V at the ss, -40 C, res-low crossing. A PMOS source follower shifting the input up needs
VDD + 0.7 V at the top; a native one shifting down needs a rail below VSS at the bottom. So the
follower keeps the handover, sliding over the whole range, and cuts what turns offsets into gain
errors.

## Where the mismatch was

The kit's mismatch in the models signoff reads: lvt PMOS 10.9 mV um, native 8.2 mV um (1.37 x 6),
lvt NMOS 5.5 mV um, res_high_po 2.06 % um on the body and 6.3 %/sqrt(w) on each head. The old
follower's top-source and bottom-mirror resistors were 0.35 um wide: 2 and 3 % matching, about
5 mV at the input each. With the kit's mult parameter set very large on one group at a time
(it scales only the mismatch), the spread of kstep_pred split into about 0.10 mV sigma from the two
input pairs and 0.06 from everything else together, no one device group dominant.

## The devices

| part | as built | why |
|---|---|---|
| PMOS pair | two units a side, lvt W 6 L 1.5 (WL 18), 2.55 kOhm source resistors (2.85 um poly) | pair sigma 3.6 mV; the resistors bring gm/Id to about 6 at 18 uA, so SR = I/Cc reaches 22 V/us at GBW 11 MHz; more area costs input capacitance where the current switch holds VT (WL 80 a side gave 55 to 175 fF) |
| PMOS well | on VW, a 1/10 replica follower of INP at 2 uA | the gate capacitance stays bootstrapped while VT is held; with the well on VT the WL 80 pair read 55 to 175 fF, with VW 42 to 88 fF |
| current switch | two W 3 L 0.5 units, 10 kOhm each | VT keeps following the input further into the handover (less input capacitance) and the handover slides over the whole range (kstep_pred's slope error) |
| native pair | two units a side, W 12 L 0.9 (WL 21.6), 6 kOhm source resistors (1.41 um poly), tail 1:1 with the switch | pair sigma 2.5 mV; gm 110 uS at 18 uA, equal to the PMOS pair's, so the native side slews at the same 22 V/us (a half tail slewed at 11.5 V/us and settled 10 ns later at ss_cold) |
| top sources | W 37 L 1 lvt, 36 uA, 7.5 kOhm on 1.41 um poly | above the native tail, so the native side's slew is not clipped; 0.3 % resistor matching |
| bottom mirror | W 32 L 1 lvt, 4.8 kOhm on 2.85 um poly | 0.2 % matching against 3 % |
| Miller caps | 2 x 0.8 pF, 8.9 kOhm nulling | GBW 11 MHz with gm 110 uS; 8 kOhm left 49.8 deg at ss, -40 C, res and cap low; 12 kOhm slowed the ss_cold step to 143 ns |

## Figures (schematic, tt unless named)

| figure | before | after |
|---|---|---|
| bufdc kstep_pred, 30 samples, mean + 3 sigma, 1.71 / 1.8 V | 0.75 / 0.75 mV | 0.461 / 0.482 mV |
| bufdc track, 30 samples, mean + 3 sigma, 1.71 V | 2.5 mV | 1.17 mV |
| follower offset sigma, R / S, 1.71 V | 7.8 / 7.4 mV | 2.7 / 2.8 mV |
| readgain g_min, tt / ss_cold / ff_hot | 0.988 at ss_cold | 0.979 / 0.980 / 0.974 |
| follower input capacitance (design deck), tt and ss_cold | 4 to 12 fF | 31 to 48 fF |
| slew (tail / Miller cap) | 17 V/us | 22 V/us |
| phase margin, buffer_loop, worst of tt, ss_cold, ff_hot and four crossings | 53.5 deg | 52.4 deg |
| frames settle_ns, tt / ss_cold | 111.7 / 128.7 ns (CI, extracted) | 88.9 / 125.1 ns |
| frames active_mw, tt | 0.676 mW (CI, extracted) | 0.736 mW |
| followers' noise (noise bench) | 167 uV | 201 uV |

## What it costs and what it leaves

- Power: 36 uA tails and top sources add about 32 uA to the two followers (frames active_mw
  0.736 mW at tt, limit 0.8).
- Noise: 0.8 pF Miller caps and a lower input gm raise the followers' term from 167 to 201 uV;
  the read-noise estimate is 233 uV against the 250 uV limit, and the 120 uV target of the
  architecture is further away.
- ff_hot: at 1.71 V the nominal offset moves from 11 mV at 0.1 V to 5.3 mV at 0.7 V (the larger top
  current's systematic imbalance), so kstep_pred reads 0.34 mV nominal there and 0.74 mV mean plus
  three sigma in a 30-sample run at ff_hot; the mismatch rows are judged at tt.
- The 2.5 mV pair-to-pair offset difference that the architecture names is not reached: the two
  pairs give about 4.4 mV sigma together within the input-capacitance budget.
