# The followers: why they are built as they are

The two followers of buffer_pair (cells/buffer_pair.spice) carry the channel's matching: the
reset-step rejection, buffer_follow, the column offset and most of the read noise. This page gives
the reasons for the redesigned follower with the numbers that chose it. Figures are from `signoff
sim` runs on the schematic at tt while designing unless they say otherwise (notes/failures.md,
"Followers that keep offsets as offsets", has each attempt); the rows judged on the extracted
pair are in the datasheet.

## The choice: a handover, not one pair

The architecture ("Followers that keep offsets as offsets") offers one input pair over the whole
range, or a handover at constant total gm with pairs whose offset difference is small. One pair
alone does not reach: at ss, -40 C and 1.71 V the lvt PMOS pair stops near 0.83 V (0.9 V with the
new pair, headroom bench at ss_cold) while VC reaches VREF + 0.85 V; the native pair needs about
0.45 V at ss_cold with a tail in moderate inversion (the new follower's native pair carries 10% of
its tail near 0.26 V there, in weak inversion, with the PMOS pair still carrying the rest) while
the range starts near 0.18 V at the ss, -40 C, res-low crossing. A PMOS source follower shifting
the input up needs VDD + 0.7 V at the top; a native one shifting down needs a rail below VSS at
the bottom. So the follower keeps the handover, sliding over the whole range, and cuts what turns
offsets into gain errors: the mismatch of every device, not only the pairs'.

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
| native pair | two units a side, W 8 L 0.9 (WL 14.4), 6 kOhm source resistors (1.41 um poly), tail 1:1 with the switch | pair sigma 3.1 mV; gm about 110 uS at 18 uA, near the PMOS pair's; W 8 rather than 12 for the extracted read gain at ff_hot (0.9718 against 0.9686) at 0.03 mV more kstep_pred spread |
| top sources | W 37 L 1 lvt, about 33 uA, 6 kOhm on 1.41 um poly | 36 uA (above the native tail) left a systematic imbalance that changes over the handover, 0.34 mV kstep_pred nominal at ff_hot; at 33 uA it is 0.175 and the native side slews at 20.5 V/us, clipped at the top sources' current; 0.3 % resistor matching |
| bottom mirror | W 32 L 1 lvt, 4.8 kOhm on 2.85 um poly | 0.2 % matching against 3 % |
| Miller caps | 2 x 0.8 pF, 8.9 kOhm nulling | GBW 11 MHz with gm 110 uS; 8 kOhm left 49.8 deg at ss, -40 C, res and cap low; 12 kOhm slowed the ss_cold step to 143 ns |

## Figures

bufdc's mismatch figures are 30 fixed-seed samples, mean plus three sigma. "Extracted" is
`make bufdc-mismatch` at 8d59d90 (notes/bufdc_mismatch.txt: the pair extracted, its bias block a
schematic); "before" is the old follower on the schematic (notes/failures.md), its read gain from
the CI run of 4eb0d15 (extracted core, every corner).

| figure | before | after |
|---|---|---|
| bufdc kstep_pred, tt, 1.71 / 1.8 V, extracted | 0.75 / 0.75 mV | 0.474 / 0.486 mV |
| bufdc kstep_pred, schematic, tt / ss_cold / ff_hot, 1.71 V | | 0.456 / 0.574 / 0.491 mV |
| bufdc track (worse follower), tt, 1.71 V, extracted | 2.5 mV | 1.06 mV |
| bufdc track (worse follower), schematic, ss_cold / ff_hot, 1.71 V | | 1.63 / 1.43 mV |
| follower offset sigma, R / S, tt, 1.71 V, extracted | 7.8 / 7.4 mV | 2.7 / 3.1 mV |
| readgain g_min, extracted core (schematic) | 0.984 to 0.988 | 0.9718 at ff_hot (0.9778) |
| slew (tail / Miller cap), PMOS / native side | 17 V/us | 22.5 / 20.5 V/us |
| followers' noise (noise bench, schematic) | 167 uV | 204 uV |

The channel's own figures with the new pair (settling, power, read noise, phase margin, kstep and
linearity under mismatch) are in the datasheet with the runs that made them.

## What it costs and what it leaves

- Power: the 36 uA tails and 33 uA top sources add about 30 uA to each follower.
- Noise: 0.8 pF Miller caps and a lower input gm raise the followers' term from 167 to 204 uV;
  the read-noise estimate is about 235 uV against the 250 uV limit, and the architecture's 120 uV
  target for the followers is further away.
- The reset-step prediction under mismatch meets 0.5 mV at tt (the row kstep_match, judged at the
  typical corner like every mismatch row) and at ff_hot, but not at ss_cold on the schematic
  (0.574 mV), where the pairs' gm and the handover's width change; listed in signoff/pending.
- The 2.5 mV pair-to-pair offset difference that the architecture names is not reached: the two
  pairs give about 4.7 mV sigma together (3.6 and 3.1) within the input-capacitance budget; the
  rest of the gain is from the summing stage's resistors, the constant gm over the handover and
  the matched top current.
