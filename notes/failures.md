# Design failures met, with cause and fix

Short notes, one a failure, in the order met. Figures are from schematic runs at the corner named.

## Channel and benches

- **Co-simulation stopped with "time reversal in Icarus Shim VPI".** The frames bench at tt (4 such
  errors a read). Cause: Icarus cannot step back; ngspice rejected an analog step just after the
  sequencer's clock edge that follows ST rising or falling, where the followers slew. A 7 ns maximum
  step cured it at 2.5 times the run time; a Verilog-internal clock did not. Fix: a bench-only
  oscillator on a dummy net, driven by the PRE pin, puts a breakpoint every 2 ns while PRE is low
  (reads only): no reversal, same run time (benches/channel.inc).
- **The sequencer's outputs came out in reverse order.** d_cosim maps a vector port's first listed
  node to its most significant bit. Fix: the decks list `[en rst_n clk]` and
  `[pre st2 st1 sh2s sh2r sh1s sh1r rst pd]`, most significant first.
- **Sample-switch on-resistance at ss_cold, 1.71 V:** 18.7 kOhm at 0.9 V with NMOS 0.42 / PMOS 0.84
  um, too near the 20 kOhm target. Fix: 0.84 / 1.68 um (13 kOhm peak).
- **Read noise 391 uV at tt against 250.** The CTIA's share, seen at the hold cap with the real bias
  block, was 272 uV: the CTIA's wideband output noise reached the hold cap through a 6 MHz tracking
  pole, and the bias block's VREF noise (its reference chain mirrored into VREF's resistor with a
  current gain of 4.5) dominated. Fix: a 48 kOhm poly resistor between VC and the sample switches
  (1.6 MHz with the 2 pF that tracks while integrating): 234 uV; then the attempts of doc/noise.md
  (a filtered VREF mirror with a wake-up bypass, a larger Cc and tail, a quieter follower summing
  stage): 204.5 uV in all at tt.
- **The noise estimate counted the hold caps' kT/C twice.** The tracking path's thermal noise
  already integrates to kT/C on the hold cap in the CTIA's .noise; the estimate had added
  sqrt(2 kT / 2 pF) once more. Fix: the total is the CTIA and follower terms; kT/C is printed for
  reference (benches/noise.py).
- **The noise bench's first operating point sat 273 mV from VREF:** a deck tied a switch's control to
  `{vdd}`, a parameter, in a port list (a node named "{vdd}", floating). Fix: tied to the vdd node.

## CTIA and reset switch

- Loop bench: the three copies shared one VREF node, so each copy's injection reached the others
  through the detectors' 1 GOhm (loop gain read 88 dB instead of 80). Fix: one VREF RC and one PD
  resistor per copy.
- Input pair near triode (Vsd 0.19 V at tt): the strong-inversion lvt mirror's Vgs (0.65 V) nearly
  reached the pair's source. Fix: the pair's n-well on VDD (body effect lifts the tail about 0.15 V).
- Systematic offset of -6 mV at ff_hot (vc_op_mv -49.8 against 50 with the 10 GOhm DC path): an lvt
  second-stage NMOS in weak inversion (Vgs 0.53 V) against the mirror's 0.72 V. Fix: a regular-Vt
  second-stage NMOS whose Vgs tracks the lvt mirror's; |offset| <= 1.3 mV.
- Noise 216 uV (Cc 6 pF, tail 20 uA) with an ideal bias: white noise goes as kT/(beta Cc) and the
  mirror's 1/f dominated. Fix (partial): Cc 10 pF, tail 30 uA, longer mirror: 135 uV.
- Power-down current 0.35 uA at ff_hot: the PD input inverter's 0.15 um PMOS at Vsg 0.18 V (vdig
  1.71 V against VDD 1.89 V) leaked by DIBL. Fix: L = 1 um for the first inverter's PMOS: 51 nA.
- The noise run first read VC instead of the hold cap and counted the OTA's output noise to 1 GHz
  (192 uV). Fix: read at the hold cap behind the tracking path.
- The reset switch's IN-side junction leakage is 1.6 pA at ff_hot (design target 1 pA); a T-switch
  would not help here (its middle node has no quiet level in this cell without VREF). Left as is: a
  constant, photocurrent-like dark offset of about 1 mV over 90 us; listed in signoff/pending.

- CTIA gain stays under its 80 dB target: 78.5 dB at tt, 71.3 dB at ff_hot (ctia_loop's t0_db), as
  in the first cut; no row judges it and the rows that depend on it are met. Listed in
  signoff/pending.

## Bias

- Trapezoidal ringing when PD fell swung the IBIAS current by 80 uA in a bench and looked like a 4%
  bias error at 0.5 us. Fix: gear integration in that scratch bench.
- VREF reached 0.3503 V at ss_hot with 0.30 V nominal (res_high_po +13.8% at the high corner, and a
  positive temperature coefficient), and ff with res high was worse. Fix: 0.285 V nominal.
- Mirror mismatch gave 1.4% sigma on VREF with 4 um units. Fix: 8 um long units: 0.9%.
- A regular PMOS diode needs about 1.4 V Vsg at long L, leaving the feed no headroom at ss_cold.
  Fix: an lvt PMOS mirror.
- A pseudo-resistor noise filter on the PMOS mirror gates set VREF by leakage: the starting
  operating point put VREF at 0.114 V at tt. Dropped.
- The next filter's bias device, a PMOS referred down from the mirror gate (0.51 V above VSS at
  ss_cold), carried 19 pA there: the filter resistor went to TOhm and VREF came out at 0.18 V. Fix:
  an lvt NMOS referred upward from the gate, fed 50 nA by a PMOS on the same gate.
- Four stacked PMOS as a 1.2 GOhm filter resistor let about 1 pA of junction leakage at each inner
  node move VREF by -5 mV. Fix: one device held near 0.6 GOhm: 0.1 to 0.4 mV.
- The kit's nfet_01v8 at W 0.42, L 20 stops the simulation at ss (Pclm < 0, fatal). Fix: L = 16.
- Slow wake with the filter: a PMOS-only bypass lagged by 17 mV and VREF was 1.5 mV off at 3 us.
  Fix: a transmission gate, the filter cap 2 to 1.5 pF, the bypass time 4.0 to 3.3 us.
- With the filter, a DC sweep of bufdc needed gmin stepping at every point (13 minutes a corner).
  Fix: bufdc ramps its input in a slow transient (5 mV/us) instead.

## Buffer pair

- Offset -300 mV at VREF: the NMOS cascode bias (a plain high-overdrive diode) left the bottom
  mirror at 0.1 V, in triode. Fix: VCN = Vgs of a cascode replica + 2 uA x 160 kOhm.
- Gain 44 to 50 dB: the PMOS cascodes and top sources in triode. Fix: output devices at L = 1 um,
  VCP from a replica plus 130 kOhm, wider cascodes.
- Output quiescent current 110 uA: narrow class-AB replicas at another current density than the AB
  devices. Fix: replicas at least 1.2 um wide at the AB devices' density.
- Phase margin 43 to 52 deg at VREF: the output stage's quiescent current fell in PMOS mode, gm2
  about 300 uS. Fix: AB references rescaled, nulling resistors 2 to 6 kOhm.
- The native NMOS pair's gm was twice the PMOS pair's (GBW doubled in NMOS mode). Fix: W/L 4/0.6 to
  1/0.9.
- Followers' noise 273 uV: the folded-cascode sources were degenerated by only 0.1 V. Fix: 0.27 V on
  9.4 kOhm (top) and 0.23 V on 5 kOhm (bottom), in the cascodes' spare headroom.
- The new top-source bias gave 42 uA instead of 32: its L = 1 lvt NMOS sink sat at a much higher
  drain voltage than its diode. Fix: sink W 2 to 1.54.
- Raising the NMOS cascode bias left the output-side NMOS cascode 0.07 V. Fix: the mirror node at its
  resistor drop plus about 0.17 V (RCN 175 kOhm).
- A regular-Vt output NMOS became the largest noise source (12%). Fix: back to lvt.
- With a W 3 PMOS pair the current switch leaked 2 uA into the native pair at VREF (6% of the
  noise). Fix: pair W 10.
- A 4 kOhm nulling resistor gave 48.7 deg and more noise from peaking. Fix: 8 kOhm.
- Slew fell to about 16 V/us (34 uA into 2 pF of Miller cap) against the 20 V/us target; the
  settling rows are met (112 ns at tt). Listed in signoff/pending.

## Overload (design review R8, R12, R13, R17)

- **An overloaded frame corrupted the frame held for its read** (review run, tt, schematic): VC went
  to VDD and the bank's lvt sample-switch PMOS, gate at VDD, sat at Vsg = 0 and leaked into the held
  pair (a 0.6 nA frame read 25 mV low; at ff_hot it read 15 mV instead of 0.41 V); the overloaded
  pair's signal cap at VDD would also leak through its read switch into BINS during the other pair's
  read. Cause: nothing limited VC below the rail. Fix: the CTIA limits VC's swing to about VDD -
  0.25 V (a PMOS clamp on VC, a 1/20 replica at 2 uA below a 125 kOhm drop from VDD), so every switch
  gate at VDD stays 0.25 V above its terminals (about 2.5 decades less leakage). Overload bench at
  tt: each later 0.6 nA reading within 0.033 mV of the first.
- **That limit was not enough at ff_hot:** the 0.6 nA frame read during the 1200 nA frame came out
  15.6 mV off (its reset and signal samples rose 65 and 49 mV; overload bench, ff_hot, schematic).
  Cause: at 85 C on the ff corner an lvt PMOS of the sample gates' size still passes 0.6 nA at Vsg =
  -0.29 V and Vsd 1.3 V (about one decade per 85 mV below Vsg = 0: 40 pA at -0.39 V; ngspice op),
  and the held pair saw VC's limit for 50 us before its read. Fix: pair isolation in the bank (each
  pair's two sample switches on a node of their own, joined to the tracking node only while the
  pair is written and held at VREF by a weak NMOS otherwise), so a held pair never sees VC; and VC's
  limit lowered to about VDD - 0.35 V (175 kOhm), for the overloaded pair's signal cap, which faces
  BINS through its open read switch during the other pair's 1 us read. A lower limit still was not
  taken: at ff, 85 C, 1.71 V the highest normal VC is about 1.12 V, and a limit at VDD - 0.45 V
  would load the OTA's output with about 1 uA there (16 mV of bend at the top of the range, by
  estimate). Overload bench, schematic: recover_mv at most 0.11 mV at ff_hot, 0.028 at tt.
- **The overloaded frame itself read about 10 mV (the eclipse):** the reset sample, 3 us after RST
  falls, followed VC to the clip. Fix: the eclipse cell, a comparator on VC against VREF + about
  0.1 V (93 to 113 mV over the four corners, eclipse_trip) that latches SH1R and SH2R low at the
  bank from RST falling until RST rises; the overload then reads 1.18 to 1.26 V at tt, 0.47 V
  above the 1.2 nA frame. The first comparator read 125 mV at tt: its second stage carried half its
  load at the pair's balance (trip moved up), and the degenerated side's body effect added about
  20 mV. Fix: second-stage NMOS twice the mirror's width, 80 kOhm instead of 100.
- **Co-simulation stopped with "time reversal" in a 5 nA frame at ff_hot** (overload bench,
  schematic), just before SHkR fell, with a guard only around reads and RST's edges. Cause: the 5 nA
  frame crosses the anti-eclipse threshold about 3 us after RST falls, and the guard's fast switching
  (latch, the bank's reset-sample gate) came at no sequencer edge that the guard knew of. A guard over
  the whole reset-sample window cost 90% more time points in a frames run; fix: the guard also runs
  for about 0.6 us once the comparator's output starts to move (bench-only copy of eclipse's node Y),
  and its windows after RST's edges were shortened to about 0.8 us: a frames run at tt then took
  37,203 accepted time points against 38,629 with the first guard (schematic, one run each), and
  the CI run's overload benches at all four corners had no reversal.
- **The overload bench at the crossing ss, -40 C, res/cap low stopped with a time reversal** at
  611.02 us, in the 5 nA frame, in two runs (the channel's guard, and a guard that also held while
  the comparator's output was mid-way: the same step both times, so that extra condition was taken
  back). ngspice went on to the end of the run, but signoff voids a run on any ngspice error, so
  over_margin and over_recover were not measured there. A diagnostic run of the bench up to that
  frame, saving eclipse's Y and Q, the gated lines and the guard's control, stopped at the same
  step: the latch had fired 0.67 us before SHkR fell (at that crossing the 5 nA ramp crosses the
  threshold late), the guard's window after Y had closed 0.1 us before, and the step that ngspice
  took back ended on the clock edge where SHkR falls. Fix (bench only, benches/channel.inc): the
  guard also holds while eclipse's latch is set and SH1R or SH2R is high or fell less than about
  0.6 us ago; only overload frames set the latch, so no other bench takes more steps. The same
  diagnostic run passed that step, and the crossing's overload bench then ran to its end:
  over_margin 326 mV, recover_mv at most 0.11 mV (doc/crossings.md, run 5).
- **IN goes below VSS in an overload** (in_min_v -0.36 V at tt): once VC stops at its limit the OTA
  can no longer return the photocurrent through Cint, and the detector's own junction (the bench's
  photodiode model) takes it, forward-biased from VREF. Why that is harmless here: the only
  junctions on IN in the macro are the reset switch's and its dummy's n+ diffusions (about 0.5 um^2
  of minimum-width diffusion); at 0.36 V forward they pass well under a pA, and the next frame's
  reset returns IN to VREF (every later 0.6 nA reading within 0.033 mV). What would stop it: an
  anti-blooming clamp on IN (a device from VREF that holds IN within about 0.2 V of VREF once the
  CTIA clips), not built.

## Followers that keep offsets as offsets (the follower redesign)

Each attempt on the schematic: bufdc with 30 fixed-seed samples at tt, 1.71 V (`signoff sim ...
bufdc --samples 30 --schematic --at vdd=1.71`), mean plus three sigma of kstep_pred_mv and track_mv;
the follower's own input capacitance from an .ac design deck (not kept: one follower, its input
driven at five levels, tt and ss_cold); readgain, buffer_loop and a step design deck (one
follower, a 2 pF hold read through 5 kOhm, 0.62 V, 3 pF line; settling to 1 mV) where named.
Before: kstep_pred 0.144 nominal, 0.75 mean plus three sigma (max 1.46), track 2.5 (max 3.9),
offsets sigma 7.4 to 7.8 mV; follower input 4 to 12 fF; step at ss_cold 122.6 ns.

- **The mismatch came mostly from the summing stage's narrow poly, not only from the pairs.** The
  kit's mismatch (the combined models that signoff reads): lvt PMOS 10.9 mV um, native 1.37 x 6 =
  8.2 mV um, lvt NMOS 5.5 mV um, res_high_po 2.06 %um on the body plus 6.3 %/sqrt(w) on each head.
  The 0.35 um wide degeneration resistors of the top sources and the bottom mirror (9.4 and
  5 kOhm) match to about 2 and 3 %, about 5 mV at the input. Attempt 1: those resistors 1.41 and
  2.85 um wide at the same values; PMOS pair two units W 20 L 2 a side with 2.1 kOhm source
  resistors (slew), native two units W 12, tail 46 uA, native tail half: kstep_pred 0.49,
  track 1.07, offsets sigma 1.9 and 2.6 mV. But the input capacitance was 55 to 175 fF (readgain
  g_min 0.934 at tt, against 0.970): where the current switch holds VT, the PMOS pair's gate
  capacitance is no longer bootstrapped by its source and well.
- **Attempt 2: the pair's well on a replica follower of INP (VW) and 10 kOhm in the switch**
  (VT follows further into the handover): 40 to 90 fF with the PMOS at WL 40 a side; still far
  over. The well follower runs out of headroom near the top of the range.
- **The pairs' share of the spread, measured:** with the kit's mult parameter (which scales only
  the mismatch in these models) at 10^6 on one group at a time, PMOS pair WL 12 and native WL 14.4
  a side: kstep_pred sigma 0.116 with everything, 0.079 without the PMOS pair's mismatch, 0.096
  without the native's, 0.060 without both, 0.017 without any of the follower's own devices. So
  the pairs carry about 0.10 of the sigma and the summing stage, cascodes, output stage and switch
  0.06 together, none of them alone; area in the pairs helps less than Pelgrom alone says, and the
  input capacitance bounds it (PMOS WL 24 a side: kstep 0.47, 46 to 64 fF; WL 12: 0.56, 22 to
  34 fF; VSW from 220 to 340 um of poly moved kstep only between 0.49 and 0.57).
- **Attempt 3: PMOS two units W 6 L 1.5 a side (WL 18), native two units W 12 (WL 21.6), VSW
  lower:** kstep_pred 0.447 at 1.71 V and 0.448 at 1.8 V, track 0.96, input 31 to 48 fF, readgain
  g_min 0.974 at ff_hot. But the step at ss_cold settled in 132 ns against 123 before: with the
  native tail at half the PMOS tail, the native side slewed at 11.5 V/us, and the read passes into
  the native pair on its way up.
- **Attempt 4: native tail 1:1 with 6 kOhm source resistors (native gm equal to the PMOS pair's), Miller
  caps 2 x 0.8 pF, tail and top sources 36 uA (22 V/us on both sides).** kstep_pred 0.461 at
  1.71 V and 0.482 at 1.8 V (max 0.36 and 0.39), track 1.17 and 1.24, offsets sigma 2.7 and
  2.8 mV; readgain g_min 0.979 (tt), 0.980 (ss_cold), 0.974 (ff_hot); step 76 ns at tt and
  122 ns at ss_cold. Phase margin at ss, -40 C, res and cap low was 49.8 deg with the 8 kOhm
  nulling resistors; 12 kOhm gave 59.7 deg but slowed the step at ss_cold to 143 ns (the
  pole-zero doublet); 8.9 kOhm gives 52.4 deg there and 122 ns.
  Left in attempt 4: at ff_hot and 1.71 V the nominal offset ran from 11 mV at 0.1 V to 5.3 mV at
  0.7 V (3.3 mV at VREF before), so kstep_pred read 0.34 mV nominal there and 0.74 mean plus three
  sigma under mismatch; the top sources' surplus over the native tail is a systematic imbalance
  that changes as the tail hands over.
- **Attempt 5: top sources at about 33 uA (6 kOhm, VBT's replica resistor 52 um)**, so the native
  side slews at 20.5 V/us, clipped at the top sources' current (the PMOS side 22.5 V/us):
  kstep_pred nominal 0.102 mV at tt and 0.175 at ff_hot; 30 samples, mean plus three sigma
  0.424 / 0.433 mV at tt (1.71 / 1.8 V), 0.473 at ff_hot and 0.521 at ss_cold (1.71 V), track 1.06;
  offsets sigma 2.7 mV; step 79 ns at tt, 125 ns at ss_cold, 87 ns at ff_hot; the noise bench's
  followers' term 203.7 uV, read noise 235.4 uV. Kept.
- **The extracted pair's input capacitance put read_gain under its limit at ff_hot.** With
  attempt 4 drawn, readgain on the extracted core at ff_hot gave g_min 0.9686 (cin_ff 64.8 fF, of
  which the bank's drawn wiring about 6.3 fF and the pair's own wiring about 6.1 fF, against 0.9745
  on the schematic). Input-device variants on the schematic (readgain g_min at ff_hot; bufdc 30
  samples at tt, mean plus three sigma of kstep_pred at 1.8 V): native W 12 (attempt 5) 0.9745,
  0.433 mV; native W 10 0.9762, 0.445 (0.543 at ss_cold, 1.71 V); native W 10 and PMOS W 5 0.9759,
  0.428; native W 10, L 0.6 0.9781, 0.515 (missed); native W 8 0.9778, 0.464. Fix: native units
  W 8 (WL 14.4 a side): g_min 0.9718 (cin_ff 58.0 fF) on the extracted core at ff_hot.

## Buffer pair layout

Figures from `signoff extract` / `signoff run signoff/buffer_pair.toml` and the channel benches
at tt with the extracted pair.

- **Magic stopped with "wrong # args: should be snap v" inside the generators.** The script's
  grid-rounding proc was called `snap`, which replaced Magic's own `snap` command that the kit's
  generators call. Fix: the proc is `gsnap`.
- **Writing the GDS failed ("Failure to read entire subtree").** The script saved the follower's
  .mag and a later `load` read it back from disk, where the generated devices had never been
  saved. Fix: no .mag is saved; the GDS is written from memory.
- **N-well spacing (nwell.2a) between neighbouring PMOS generators.** Their wells reach 0.265 um
  beyond the boundary, so a 1.5 um gap left 0.97 um. Fix: 1.9 um between PMOS devices.
- **Metal1 notch in the diode bridges of 1 um wide devices** (gate pad joined to its drain strip):
  the bridge ended 0.04 um above the strip's via pad. Fix: the bridge starts 0.1 um below the
  strip's top.
- **Metal1 minimum area (met1.6) on the generators' bottom gate pads** of the 0.15 and 0.35 um
  devices (0.29 x 0.23 um). Turning the bottom contact off (botc 0) moved the device off the
  centre of its boundary and broke the pin positions. Fix: a 0.36 x 0.26 um metal1 patch on each
  such pad.
- **LVS refused the long bias resistors drawn as straight segments in series** (XRCP 213.93 um in
  the layout against 221.91): each segment had been shortened by one contact head (~1 um) so that
  the chain would simulate at the schematic value, and netgen compares the merged length within
  1%. Fix: the generator's snake, one device a resistor; Magic extracts N (l + 0.13) - 4.29 um for
  N columns of length l, and l is chosen for the schematic's length (the snake's local-interconnect
  ends are contacted to metal1 in the script).
- **LVS: port PD landed on a follower's net B.** Its label took the bias cell's own x without the
  follower's width in front. Fix: offset by the follower's width.
- **Extracted input capacitance 39.6 fF against the 30 fF target** (readgain cin_ff at tt;
  schematic 24.7 fF). The rows were aligned at the bottom, so the input pairs' gate stubs ran 6 to
  8 um up beside their source and drain stubs to a channel set by the tallest device, and the input
  tracks ran about 20 um to verticals placed far away. Fix: devices top-aligned in each row, the
  native pair under the PMOS pair, the input verticals above the pairs with 2 um clear around them,
  the inner fingers' gate pads joined under one stub, the inputs' tracks first in each channel:
  29.6 fF (g_min 0.9854, g_span 0.29%).
- **Extracted read settled in 117.7 ns against 112.5 on the schematic** (UGF 10.2 instead of
  11.1 MHz at VREF). Magic counted the Miller caps' whole metal4 top-plate contact over the bottom
  plate as wiring: 44.5 fF from OUT to A1 and to B1, on top of the MIM device (the MIM's top plate
  lies between them in silicon). Fix: the generator's contact coverage at a fifth (ccov 20),
  11.3 fF a cap: 111.8 ns, UGF 10.5 MHz, PM 66.4 to 79.1 deg at tt.
- **The redrawn follower's first cut read 73.7 fF at the input** (readgain cin_ff at ff_hot,
  extracted). An input vertical crossed the other nets' tracks in the channel between the pair's
  rows, and each native unit was drawn as two fingers. Fix: one-finger native units, the two
  rows of each input pair facing each other over a gap that holds only INN and INP, row a's input
  stubs going up and row b's down (the script stops on an INP stub of row a meeting an INN stub of
  row b), a metal1 shield on INN under the input tracks: 64.8 fF, then 58.0 with W 8 native units.
- **met2.2 (metal2 spacing) at the input shield's tap**, found by DRC on the redrawn pair and
  cleared in the tap's via stack before the pass. Turning a device's bottom gate contact off (botc
  0) would save about 0.3 fF of input capacitance but moves the device off the centre of its
  boundary, so it was not used.
- **The wide snakes' lengths:** the generator's 1.41 and 2.85 um snakes extract as n l + 2.13 -
  0.93 n and n l + 3.57 - 2.37 n um for n columns, not as the
  0.35 um snake's n (l + 0.13) - 4.29; with an odd n the two ends land at opposite edges. Fix: even
  column counts and those formulas in the script's reschain.

## sample_bank layout

- **Hold nets coupled to one another through the array's wiring.** First extraction: cr1-cs1 42 fF,
  cr2-cs1 38 fF, cr2-cs2 36 fF (2% of a hold cap): the four hold lines ran side by side on metal4 in
  each channel between array columns. Fix: a VSS metal4 shield beside each line and metal2 VSS
  shields between the hold tracks: 2.4 to 4.8 fF. The rest came from vertically adjacent plates of
  different caps (and, with it, kstep's shift_mv at tt was 0.234 mV extracted against 0.094 mV on
  the schematic); VSS metal4 shields between the plate rows and along the lines down to the tracks:
  1.7 to 2.0 fF, shift_mv 0.009 mV.
- **Magic DRC "MiM cap contact width < 0.32 um" under each metal5 via.** A via4 on the top plate
  overlapped the MIM contact (mimcc), which covers the whole plate, and split it. Fix: the
  generator's ccov -85 leaves the west 15% of each plate without contacts; the via4 sits there on
  metal4 joined to the plate.
- **met4.5b: metal4 beside a plate wider than 3 um needs 0.4 um.** The channel gaps were 0.36 um.
  Fix: 0.42 um gaps, array column pitch 27.8 um.
- **Shield vias off the shield; via2 enclosure.** A via3 drawn above a shield's end made a lone
  metal4 square (met4.4a), and the via2s from the VSS shields to the bottom-plate sheet had 0.01 um
  of metal2 past them. Fix: the via3s moved inside the shields; 0.5 um metal2 pads under the via2s.
  New shields beside the generator's VSS strips left 0.1 um gaps (met4.2): bridged on metal4.
- **The second `make layout` failed: "Failure to read entire subtree of the cell".** The first run
  had saved sample_bank.mag in build/layout without the generated device cells; the next `load`
  read it. Fix: the script deletes a stale sample_bank.mag and saves none (the GDS is the output).
- **bank_hold droop 0.223 mV at ff_hot (schematic 0.253) against 0.2, nearly equal at -40 C.** Not
  the kit's leakage: ngspice's gmin (1 pS) sits across every junction, so each PMOS switch's well
  pushed about 1.6 pA into a hold node at 0.30 V and each NMOS pulled 0.3 pA (op runs of one switch
  at ff_hot), more at the low reset sample than at the high signal one. Fix: the deck sets gmin to
  1 fS; the kit models' own leakage then droops the CDS difference by 7.5 uV at ff_hot.
- **inj_diff_mv moved by 0.15 mV with the integrator's tolerance.** 0.23 mV at tt with the default
  reltol (1e-3), 0.087 at 1e-4, 0.100 at 1e-5. Fix: the deck runs at reltol 1e-5 (same run time).
- **vcf1 and vcf2 unequal: 12.1 against 12.4 fF extracted (VREF 1.67 against 2.19 fF).** VREF's
  track began at pair 1's shunt, so it covered all of vcf2's span but only part of vcf1's. Fix:
  VREF's and vcf's tracks both run over the two spans whole: 12.3 and 12.4 fF, same VSS and VREF
  shares.
- **spec failed on inj_diff_mv at 0.015 mV: "it seems not to be printed in mV".** With pair
  isolation the pair difference fell from 0.10 to about 0.01 mV, so far under its 1 mV limit that
  signoff took it for volts. The deck prints mV (the CDS outputs in the same run are 704.7 mV).
  Fix: inj_diff_mv joins droop_mv in the bench's as_printed list in signoff/sample_bank.toml.

## Mismatch (make mismatch and a diagnostic run, tt, core extracted)

- **The reset-step rejection misses its 0.5 mV under mismatch in several samples:** kstep with
  fixed-seed mismatch at tt missed in 8 of 30 samples, worst 1.14 mV (tt_sample_15; nominal
  0.050 mV; doc/mismatch.md has every sample). The locked row reset_step is judged without
  mismatch and is met. Cause, found with a design-time deck (not kept: buffer_pair's follower
  with a 5 mV source in series with one gate at a time, its input swept by .dc from VREF to 1.0 V
  at tt on the schematic): the followers' handover from the PMOS to the native NMOS pair is not a
  switch over a few tens of mV near VSW but a slide across the whole input range. 5 mV on one
  PMOS pair gate moves the output 4.9 mV at VREF, 3.0 mV at VREF + 0.36 V and 0.2 mV at 1.0 V;
  5 mV on one native pair gate 0.1, 2.1 and 4.8 mV. So each follower's gain is off one by about
  0.13 % per mV of the difference between its two pairs' offsets (the summing stage's mismatch
  moves the offset, not the gain, to within a fifth of that). kstep reads the difference of the
  two followers' gains times the 20 mV step. A 30-sample bufdc run at tt and 1.8 V (a diagnostic
  run) gives local gains off one by up to 4 %, which puts the sigma of the pair-to-pair offset
  difference near 9 mV; the small native pair (W 2, L 0.9) is the likely bulk of it (inferred from
  the areas, not measured device by device). `make bufdc-mismatch` (30 samples, its record in
  notes/bufdc_mismatch.txt) gives bufdc's own prediction, kstep_pred_mv, up to 0.78 mV (sigma
  0.23), against kstep's own 1.14 mV worst. The slide is
  also why linearity holds under mismatch (worst 2.18 mV): an offset that changes evenly over the
  range is a gain error, which the line fit removes. Mending it needs a smaller pair-to-pair
  offset (a native pair of several times the area, whose gate capacitance the read gain and the
  input-capacitance budget must then carry) rather than a sharper handover (a sharp one would put
  the whole offset difference as a step into the signal range and break linearity under
  mismatch). Not mended here; listed in signoff/pending.
- **Three attempts at the follower's matching, each on the schematic with bufdc's prediction as
  the measure** (bufdc with 30 fixed-seed samples at tt and 1.8 V, `--schematic`; readgain and
  buffer_loop at tt; in worktree copies, not merged). bufdc's kstep_pred_mv (the worst over signal
  levels), largest and sigma, and readgain's cin_ff: as built (native W 2, L 0.9) 1.46 mV, 0.26,
  12.0 fF; attempt 1, native W 6 (the kit's 3.3 V native models stop at L 0.908 um, so area comes
  from W) 0.75 mV, 0.19, 15.4 fF; attempt 2, native W 12: 0.79 mV, 0.18, 20.6 fF; attempt 3,
  native W 12 and PMOS pair W 20, L 1 (four times its area): 0.68 mV, 0.17, 40.3 fF, with the read
  gain's span over the levels up from 0.74 to 1.28 %. Six times the native area took off only about
  a quarter of the spread, and quadrupling the PMOS pair as well barely more, while the input
  capacitance tripled. What is left is most likely the summing stage's share (its mismatch
  currents move as the tail hands over; in the design-time deck 5 mV on one top source's gate
  changed the offset across the input range a fifth as much as 5 mV on one pair gate did), not measured device by device; a robust
  reset-step rejection then needs a different handover or input stage, not larger devices. None kept (phase margin stayed 65 to 66 deg in each).


## The model, the logic and the flow (the specification's last part)

- **Sequencer outputs unknown until the first clock edge.** The flip-flops' asynchronous reset acts
  on an edge of rst_n, and none comes at time zero, so every output was X until the first rising
  clock edge (25 ns): the Icarus reset test (tests/logic/reset_tb.sv) counts all nine outputs
  unknown on that RTL (commit 7f12208's parent), and every channel deck saw a PD-low blip of up to
  a clock period at t = 0. Fix (rtl/sequencer.sv, commit 7f12208): each output is gated by rst_n
  (PD = PD_q | ~rst_n, the others AND rst_n), so reset puts the power-down state on the pins at
  once; the reset test then counts none. In a short ngspice deck with d_cosim the bridge's first
  output still comes 1 ns after t = 0 (the co-simulation's own first step), with the old and the new
  RTL alike.
- **A read-path "floor" that was the bench's start-up.** The model bench's first read-path run
  sampled the levels in rising order from VREF; the reads at VREF came out about 4.8 mV high, and
  the model took a floor term (a held level never below about 4.8 mV), which then put the logic
  bench's readings of the dimmest frames 3 mV off a straight line (4 of 10 failed its 1 mV check).
  A second run with a 50 mV level first showed that the first read on each pair reads about 4.6 mV
  high whatever its level (the bank and followers still settling from the operating point), and
  that VREF itself reads 0.04 to 0.44 mV (reset side) and 1.4 to 2.2 mV (signal side): plain
  injection. Fix (benches/model.py, commit 9ef740e): a warm-up level is sampled and read on each
  pair first and not used; the floor term was taken out of the model, and the logic bench's 1 mV
  tolerance stands.

## Sign-off time

- **Most of a channel frame's time points came from the deck's 20 ns maximum step and the guard's
  2 ns breakpoints.** One frames run at tt made 37,436 accepted time points on the extracted core
  (37,257 on the schematic), about 10,400 a frame, where the circuit is quiet for 90 of each
  100 us. A longer maximum step was not possible as the bench stood: d_cosim runs Icarus forward
  once ngspice has accepted a step; an output that Icarus makes inside a long step cuts the step
  back to that output, and a rejected retry then lands before Icarus's time (a time reversal).
- **With d_cosim's output delay longer than the maximum step, sequencer edges were lost.** The
  delay (401 ns against a 400 ns maximum step) lets d_cosim post each output directly and never cut
  a step, but a step that spans two output edges of different clock cycles posts only the later
  one: PRE fell at cycle 999 and ST rose at 1000 inside one 250 ns step, and PRE never fell (a
  bench deck with the sequencer alone, 250 us, seen at every read). Fix (benches/channel.inc,
  rtl/sequencer_cosim.sv, bench only): the co-simulated wrapper runs a second copy of the sequencer
  10 cycles ahead of the channel's copy and outputs one more bit, high from 10 cycles before each
  change of the channel's outputs until that change; through the same delay it starts a 40 ns
  breakpoint oscillator about 2 cycles before each edge in analog time, so no step spans two
  clock edges where an output changes, and the steps elsewhere are limited only by the 400 ns
  maximum step and the truncation error. The enable reaches the bench 900 ns early, so every edge
  keeps its time. The same frames run at tt then made 3,341 accepted points (19 s of analysis
  against 176 s).
- **With steps set by the truncation error, the read's settling read late at ff_hot:** 120.2 ns in
  the CI run of e5c2c26 against 97.5 in the release run of 8904677. The steps in the read's first
  200 ns were 15 to 22 ns, and the integration showed a 1.2 mV overshoot at 113 ns that the 2 ns
  guard's run did not show. Fix: the guard also puts a breakpoint every 5 ns for about 290 ns after
  ST rises (from a bench-only low-pass copy of ST): ff_hot 97.47 ns and tt 111.72 ns, the same as
  with 2 ns (97.49 and 111.73), at 4,036 accepted points for the frames run at tt against 5,115.
- **The figures before and after, at tt** (extracted core, one run of each bench, against the same
  benches at b890683): fullscale 0.70933 V (0.70930), first_frame 0.0156 mV (0.0141), settle_ns
  111.72 (the read bench: 111.84), active_mw 0.6755 (the frames run's 1.2 nA frame; the power
  bench's 0.6 nA frame was 0.6755 too in the release run), kstep's largest shift 0.042 mV (0.045)
  and at full scale 0.131 mV (kstep_full: 0.136), the model's inl 0.289 mV (the linearity bench:
  0.285), over_margin 378.0 mV (378.0), recover at most 0.025 mV (0.056), wake 2.097 us (2.146),
  pd current at ff_hot 1.6695 uA (1.6698). The 1200 nA frame reads 6 mV lower (1.168 V), where VC
  slews at 8 V/us and a nanosecond in the guard's latch moves the reset sample by 8 mV. OUTR's step
  in kstep's full-scale frames reads 19.53 mV against 19.23 in kstep_full: in the merged run those
  frames follow six mid-scale frames, not the wake-up (a full-scale-only copy of the new deck gave
  19.24). No run has stopped with a time reversal since: frames, kstep, overload, wake and pdown
  at the four crossings in a check run, then every bench of `make crossings` (doc/crossings.md).

## The whole channel drawn (CTIA, reset switch, guard, bias and the macro)

- **Stacked Miller MIMs (R24):** with both Cc MIMs' bottom plates on OUT, the m3 MIM's top
  contact (metal4) is the m4 MIM's bottom plate, so a stacked footprint joins CCM and OUT. Fix:
  the m4 MIM flipped (top plate on OUT, bottom on CCM). ctia_loop at tt on the schematic read the
  same figures before and after (the kit's MIM model has no plate asymmetry).
- **Cc units (helper):** a 3 x 3 array of stacked units let each m3 MIM's end strip (metal4, on
  OUT) cut the shared metal4 CCM plates apart; Magic's cap2m.11 (the end strip 1.16 um from the
  m4 MIM) and cap2m.8 (the two top contacts overlapping) also failed. Fix: a mirrored 3 x 2 array
  (26.1 um m3 units, 25.9 um m4 units, contacts on opposite halves): 16.43 pF against 16.47.
- **CTIA dummies (helper):** end dummies with their gates on BIASC were counted as devices by
  LVS; only a device with gate, source and drain on one net is dropped. Fix: each dummy's gate
  tied to its own outer strip. A metal3 VSS column crossing the VDD rail shorted them (LVS); a
  metal4 jumper now crosses the rail. A via pad of SCL touched XMCL's OUT strap with no DRC
  error; it was found from the coordinates and moved 0.6 um.
- **Cint's top contact (helper):** Magic extracts the metal4 of a MIM's top contact over its
  bottom plate as wiring: 7.2 fF from IN to VC at full cover. With `ccov 20` it is 3.0 fF, still
  2% of Cint, and the fullscale row at ss_cold (0.616 V in the CI run of c84c376, limit 0.612)
  would have fallen to about 0.604 V. Fix: Cint drawn at 8.42 um (0.147 pF) so that it and its
  contact's 2.98 fF make 0.150 pF.
- **Bias wake extracted (helper):** 3.10 us at ss_cold against 3 us (schematic 2.72). Each MIM's
  full top-contact metal4 extracted as about 87 fF a unit on VREF (957 fF), and FS and TD coupled
  into the filter node PGF through adjacent tracks (about 1 fF each), so that FS's fall moved
  VREF's settled value by 0.6 mV. Fix: `ccov 20` on every MIM (302 fF on VREF), PGF on the logic
  channel's lowest track beside VSS, its riser on the right: 2.78 us.
- **Guard (helper):** single-point metal3 tracks of 0.4 x 0.34 um broke the minimum area; every
  track is at least 0.8 um long.
- **Macro, first cuts:** the macro's block pins were first read by loading each block, which
  left the block as the edit cell, so later wires were painted into the blocks; every label is
  now read before the macro is opened. via4 drawn at the cut's 0.8 um was written with no cut
  (the follower's inverting inputs stayed open: LVS); Magic's via4 is drawn at 1.2 um. Metal3
  pads of 0.4 um broke the minimum area, and 0.5 um pads on the followers' 0.7 um bus broke its
  spacing: 0.6 x 0.4 um pads. The reset switch abutting Cint put its metal3 1.25 um from the MIM
  (capm.11, 1.34 um): it sits 0.6 um off, its IN and VC ends bridged in metal4.
- **kstep_match on a new draw (CI run of 4dd4731):** bufdc's kstep_pred over its 30 fixed-seed
  samples at tt read 0.642 mV (mean plus three sigma) against 0.5, where the CI run of c84c376 read
  0.486 mV with the same followers and bench. Cause: the bench carries the bias block, now
  extracted; its different netlist moved which of the fixed-seed draws land on the followers'
  devices (the same 30 samples with the bias block's schematic read 0.486 mV again, one design-time
  run). So the followers' matching, which already missed at ss_cold and two crossings, does not
  meet the row with margin at tt either. Not mended: listed on signoff/pending as
  clear_frame:spec:kstep_match.
- **The macro's full scale:** the first whole-macro run (tt, Cint at 8.42 um) read 0.693 V against
  0.700 V for the blocks extracted alone: the bank-to-follower wires add about 22 fF to each
  follower input (1.1% of the read gain), which would have put ss_cold at about 0.610 V against
  0.612. Moving those wires from metal2 and metal4 to metal5 left them at the same capacitance
  (about 200 um each way, fringe-dominated). Fix: Cint drawn at 8.325 um (0.147 pF with its
  contact), which centres the macro between its limits: 0.6236 V at ss_cold and 0.8050 V at ff_hot
  in the CI run of 4dd4731.
- **Listing the macro in signoff/clear_frame.toml:** with the drawn macro listed, the channel
  benches got its flat netlist, but the locked reset_step and settling rows name sample_bank and
  buffer_pair, which that netlist no longer holds ("not measured"). Fix: the macro stays in its own
  configuration; the channel rows run on the blocks each extracted (listed: channel_top_wires).

## Wake-up of each line and power-up order (the runs reported in the issue of that title, at 1e932d6; not repeated)

- **Each line's wake tail:** at tt, on the macro extracted whole, OUTR and OUTS came within 1 mV
  of their settled values only 5.37 us after PD fell, while OUTS - OUTR met 5 us. Cause: when TD
  falls the VREF mirror's filtered gate PGF is left about 1 mV below PG and returns through XRF
  over milliseconds; row wake's final value (30 us after release) carries the same 0.84 mV, so it
  could not see it. Fix: the datasheet's wake-up speaks of OUTS - OUTR and names the final value.
- **Released while VDD ramps:** PD falling during a 1 us or 1 ms ramp left VREF at 0 V at tt and
  ss_cold; the 1.2 nA frame read 142 mV low at tt. Cause: TD charges only while PD is high with
  VDD up, and CF carries PGF up with VDD before the mirror conducts. Every bench starts from a
  power-down operating point with VDD up. Fix: the datasheet's power-up order (PD high until VDD
  is within 1.71 to 1.89 V); no circuit changed.
- **The model bench in a path with capitals:** CI in a clone at /tmp/CIrun/Clear-Frame (439118f)
  failed linearity and model_agreement: the model bench wrote the sequencer's absolute path into
  sim_args, ngspice lowercased it, the channel ran without its sequencer and read 0 frames. Fix:
  the bench links the sequencer into its run folder and names it relatively, as signoff does.
