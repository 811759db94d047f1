# sample_bank: datasheet

The four-capacitor ping-pong bank of clear-frame (cells/sample_bank.spice), drawn in
layout/sample_bank.tcl. Figures are from `signoff run signoff/sample_bank.toml` on the extracted
layout (capacitance only) unless marked schematic.

![layout](sample_bank.png)

## Function

| Port | Use |
|---|---|
| VC | CTIA output, through the 49 kOhm tracking resistor (res_high_po 0.69 x 103 um) to the sample switches |
| SH1R, SH1S, SH2R, SH2S | high: CR1 / CS1 / CR2 / CS2 track VC; the falling edge samples |
| ST1, ST2 | high: pair 1 or 2 onto BINR (reset cap) and BINS (signal cap) |
| PRE | high: BINR and BINS held at VREF |
| PD | high: every switch off |
| BINR, BINS | the followers' inputs |
| VREF, VDD, VSS | reference, 1.8 V rail, ground (MIM bottom plates and substrate) |

Controls come at the sequencer's rail (vdig); each meets NAND2(ctl, PD-bar) and an inverter on VDD,
which drive an lvt transmission gate (NMOS 0.84/0.15, PMOS 1.68/0.35).

## Layout

- 184.4 x 153.9 um (28,385 um^2 bounding box). Rows from the bottom: the control decoders (44
  devices), the 12 transmission gates in one row under the array, the hold array.
- Hold caps: 16 kit MIM units (15.66 x 15.66 um, 0.5 pF) in a 4 x 4 common centroid, rows ABCD,
  CDAB, BADC, DCBA (A CR1, B CS1, C CR2, D CS2), inside a ring of 20 dummy units with both plates on
  VSS. One metal3 sheet carries every bottom plate to VSS. Each channel between array columns holds
  one metal4 line per hold net, each between VSS shields; every unit reaches its net's line by a
  metal5 stub of the same length for all units of a cap; VSS metal4 shields also run between
  vertically adjacent plates. The four hold nets' tracks under the array have equal spans, each
  between metal2 VSS shields.
- Extracted wiring capacitance (fF, total / of which to VSS):

| Net | Total | To VSS | Largest to another net |
|---|---|---|---|
| cr1 | 244.1 | 235.3 | 1.87 (cs1) |
| cs1 | 245.3 | 236.1 | 1.92 (cr2) |
| cr2 | 246.2 | 237.0 | 2.05 (cs2) |
| cs2 | 244.0 | 234.8 | 2.05 (cr2) |
| BINR | 12.1 | 3.2 | 2.0 (BINS) |
| BINS | 13.7 | 5.2 | 2.0 (BINR) |
| vcf | 15.3 | 8.0 | |

  The wiring to VSS adds about 11% to each 2 pF hold cap, equally (within 2.2 fF) for the four.
  signoff's wiring_fF for the cell (every net): 1,421 fF.

## Hold and injection (bank_hold)

Each pair samples VREF (0.30 V) on CR and VREF + 0.72 V on CS, holds 150 us, and is read onto
26 fF follower loads; pair 2 repeats pair 1's sequence alike (benches/bank_hold.sp).

| Corner | droop_mv (limit 0.2) | inj_diff_mv (limit 1.0) | CDS read, pair 1 / pair 2 (mV, of 720 applied) |
|---|---|---|---|
| tt (1.8 V, 27 C) | 0.0001 | 0.100 | 705.13 / 705.03 |
| ss_cold (1.71 V, -40 C) | 0.0002 | 0.050 | 706.84 / 706.79 |
| ff_hot (1.89 V, 85 C) | 0.0075 | 0.119 | 703.31 / 703.19 |

The read is 97.9% of the applied difference (charge sharing with the followers' inputs and the
BIN wiring, and the sample switches' injection). The droop is taken with ngspice's gmin at 1 fS
(see the deck): at the default 1 pS gmin alone droops the held difference by 0.22 mV (schematic
0.25 mV) in 150 us at every corner.

Mismatch, 20 samples at tt (`make bank-mismatch`, record in notes/bank_mismatch.txt): the signed
pair-to-pair injection difference is 0.007 to 0.210 mV, sigma 0.050 mV (budget 1 mV sigma); the
droop stays under 0.0011 mV.

## In the channel (kstep, tt)

The reset-step row (limit 0.5 mV), the whole channel with the bank extracted, against all
schematic, one run each: shift_mv 0.0019 to 0.0093 mV extracted, 0.045 to 0.094 mV schematic.
