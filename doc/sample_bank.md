# sample_bank: datasheet

The four-capacitor ping-pong bank of clear-frame (cells/sample_bank.spice), drawn in
layout/sample_bank.tcl. Figures are from `signoff run signoff/sample_bank.toml` at f091a7c (pair
isolation drawn; run again after the comment-only commits that follow, same figures), on the
extracted layout (capacitance only), unless marked otherwise. The picture is of f091a7c's layout.

![layout](sample_bank.png)

## Function

| Port | Use |
|---|---|
| VC | CTIA output, through the 49 kOhm tracking resistor (res_high_po 0.69 x 103 um) to vcf, and from vcf through each pair's isolation gate to that pair's node vcf1 / vcf2 and its sample switches |
| SH1R, SH1S, SH2R, SH2S | high: CR1 / CS1 / CR2 / CS2 track VC; the falling edge samples |
| ST1, ST2 | high: pair 1 or 2 onto BINR (reset cap) and BINS (signal cap) |
| PRE | high: BINR and BINS held at VREF |
| PD | high: every switch off |
| BINR, BINS | the followers' inputs |
| VREF, VDD, VSS | reference, 1.8 V rail, ground (MIM bottom plates and substrate) |

Controls come at the sequencer's rail (vdig); each meets NAND2(ctl, PD-bar) and an inverter on VDD,
which drive an lvt transmission gate (NMOS 0.84/0.15, PMOS 1.68/0.35).

Pair isolation: pair k's two sample switches hang on vcfk, which an isolation gate of the sample
gates' size joins to vcf while SHkS is high, and a weak nfet_01v8 0.42/8 (gate shks_b) holds at
VREF otherwise, so a held pair's switches see VREF on their far side whatever VC does.

## Layout

- 184.4 x 153.9 um (28,385 um^2 bounding box, unchanged by pair isolation). Rows from the bottom:
  the control decoders (44 devices); one row under the array with, for each pair, its isolation
  gate, its shunt (0.42 x 8 um, three slots) and its two sample gates, the two pairs drawn alike at
  a 36 um step, then the read and precharge gates (12 transmission gates and 2 shunts); the hold
  array.
- vcf1 and vcf2 share one metal2 track between vcf's and VREF's, in two spans of equal length and
  the same place relative to each pair; vcf's and VREF's tracks run over both spans whole, so the
  two nodes have the same neighbours. The switch row's VSS and VDD jumpers sit right of the row.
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
| cr1 | 246.6 | 237.1 | 1.88 (cs1) |
| cs1 | 247.8 | 238.1 | 1.88 (cr1) |
| cr2 | 248.8 | 239.0 | 1.99 (cs2) |
| cs2 | 246.1 | 236.4 | 1.99 (cr2) |
| BINR | 14.0 | 3.1 | 3.8 (VREF) |
| BINS | 14.0 | 4.9 | 2.0 (BINR) |
| vcf | 18.9 | 6.5 | 4.9 (VDD) |
| vcf1 | 12.3 | 2.9 | 3.35 (vcf); 1.16 to each of cr1, cs1 |
| vcf2 | 12.4 | 2.9 | 3.33 (vcf); 1.15 to each of cr2, cs2 |

  The wiring to VSS adds about 11% to each 2 pF hold cap, equally (within 2.7 fF) for the four; the
  hold tracks are about 12 um longer than before pair isolation (2.5 fF more each). vcf1 and vcf2
  differ by 0.1 fF. signoff's wiring_fF for the cell (every net): 1,453 fF (1,421 before).

## Hold and injection (bank_hold)

Each pair samples VREF (0.30 V) on CR and VREF + 0.72 V on CS, holds 150 us, and is read onto
26 fF follower loads; pair 2 repeats pair 1's sequence alike (benches/bank_hold.sp).

| Corner | droop_mv (limit 0.2) | inj_diff_mv (limit 1.0) | CDS read, pair 1 / pair 2 (mV, of 720 applied) |
|---|---|---|---|
| tt (1.8 V, 27 C) | 0.0000 | 0.011 | 704.73 / 704.72 |
| ss_cold (1.71 V, -40 C) | 0.0002 | 0.003 | 705.83 / 705.83 |
| ff_hot (1.89 V, 85 C) | 0.0073 | 0.010 | 703.64 / 703.63 |

The read is 97.7 to 98.0% of the applied difference (charge sharing with the followers' inputs and
the BIN wiring, and the sample switches' injection). Before pair isolation (both pairs' sample
switches on vcf) the same deck gave a pair difference of 0.050 to 0.119 mV; why it fell is not
traced. The droop and the pair difference are printed in mV (as_printed in
signoff/sample_bank.toml): signoff otherwise takes a figure this far under its limit for one printed
in volts. The droop is taken with ngspice's gmin at 1 fS (benches/bank_hold.sp; notes/failures.md):
at the default 1 pS gmin alone droops the held difference by 0.22 mV (schematic 0.25 mV) in 150 us
at every corner.

Mismatch, 20 samples at tt (`make bank-mismatch` at 1270432, pair isolation drawn; record in
notes/bank_mismatch.txt): the signed pair-to-pair injection difference is -0.326 to 0.206 mV, sigma
0.149 mV (budget 1 mV sigma); the droop stays under 0.0011 mV. Before pair isolation the same
target gave 0.007 to 0.210 mV, sigma 0.050 mV; presumably each pair's own isolation gate and shunt
now add their mismatch to its injection (not traced).

## In the channel (kstep, tt)

The reset-step row (limit 0.5 mV), the whole channel with the bank extracted, against all
schematic, one run each, before pair isolation (not rerun with it): shift_mv 0.0019 to 0.0093 mV extracted, 0.045 to 0.094 mV schematic.
