* bias: switched bias mirror and VREF for the clear-frame readout channel
*
* IBIAS  10 uA sourced into the pin by the bench; taken in a diode-connected NMOS (XN0*)
*        through a series switch (XSI) that opens in power-down, releasing the pin.
* BIASC  sinks 5 uA  (2 NMOS units of 2.5 uA) from the CTIA's diode-connected PMOS.
* BIASB  sinks 10 uA (4 NMOS units) from the buffer pair's diode-connected PMOS.
* VREF   0.283 V at tt: 22.3 uA (9 lvt PMOS units of 2.5 uA, fed by a 5 uA diode of 2 units,
*        whose gates PGF are low-pass filtered from the diode's PG, see below) through
*        12.7 kOhm of res_high_po, bypassed by 20 pF of MIM (11 units of 30 x 30 um).
*        tau = 0.25 us at tt. Nominal set 15 mV under 0.30 V: res high (+13.8%) at 85 C
*        (+2.8%, TC1 +514 ppm/K) with ff poly CD gives 0.340 V, and mirror mismatch adds
*        3 x 2.8 mV, so the worst corner stays under 0.35 V.
* PD     high = off, from vdig through 1 kOhm: buffered by two inverters on VDD (PDB, PDD).
*        In PD: NMOS mirror gate to VSS, PMOS mirror gate to VDD, VREF to VSS, IBIAS open.
*
* Noise: the reference chain (bench mirror, NMOS diode and 5 uA feed, PMOS diode) reaches
*        VREF with a current gain of 4.5; unfiltered it gave 104 uV rms at VREF above 1 kHz and
*        190 uV of the CTIA's CDS-weighted term at tt. The output gates PGF are therefore fed
*        through a 0.6 GOhm MOS resistor whose conductance is set by a defined 50 nA (not by
*        leakage) with 1.5 pF to VDD: corner near 100 Hz, far under the CDS band (1/90 us).
*        What is left at the hold cap: the filter's own kT/C tail 23 uV, the VREF resistor 24,
*        the output units 24, and the BIASC path into the CTIA (NMOS units, bench) about 40 uV.
*        VREF over the corners (schematic, operating points of a design-time deck that is not
*        part of the project, one run each): 0.231 (ss, res low, -40 C) to 0.337 V (ff, res high,
*        85 C, 1.89 V), 0.9 % under the unfiltered first cut.
* Wake:  a transmission gate shorts the filter in PD and for 3.3 us after PD falls (a one-shot
*        from the NMOS gate line discharging 0.58 pF: no static current), so PGF follows PG
*        at once; VREF is within 0.4 mV 3 us after PD falls at tt, ss_hot, ss_cold and ff_hot
*        (schematic, the same design-time deck; the wake row judges the whole channel in CI).
*
* No start-up circuit: every current derives from the external IBIAS; there is no
* self-biased loop with a zero-current state.
*
* VDD current when on: 22.3 (VREF leg) + 5 (PMOS diode feed, the filter's 50 nA inside it) =
* 27.3 uA from this block's VDD pin, plus the 15 uA its outputs sink from the consumers' VDD:
* 42.3 uA of the 45 uA budget.

.subckt bias IBIAS PD VREF BIASC BIASB VDD VSS

*--- PD buffer: two inverters on VDD -----------------------------------------------------
* First inverter: L = 0.5 on the PMOS to cut its subthreshold current when PD (vdig 1.71 V)
* is below VDD (1.89 V); its input sees 1 kOhm and only ~1 fF.
XI1P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Second inverter: drives the three pull-down gates (few fF); minimum-ish sizes.
XI2P PDD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N PDD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire loads of the two control nets
CWPDB PDB VSS 3f
CWPDD PDD VSS 3f

*--- Reference input: IBIAS -> switch -> diode (4 units) ---------------------------------
* Series switch, gate PDB (VDD when on): W = 4 keeps its drop near 10 mV at 10 uA; it sits
* outside the diode's gate-drain loop (gate taken at NG), so its drop does not touch the ratio.
XSI NG PDB IBIAS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS unit W/L = 4/8 at 2.5 uA: Vov about 0.12 V so the outputs stay saturated down to
* about 0.2 V (BIASB sits near 0.25 V at ss_cold with a regular pfet_01v8 4/2 load); L = 8
* for output resistance and matching (32 um^2 a unit; L = 4 gave 1.4% sigma on VREF).
* Gate line about 2.5 pF: charged by the 10 uA in about 0.2 us (wake spec 0.5 us).
XN0A NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN0B NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN0C NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN0D NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PD: NMOS gate line to VSS (the open switch leaves it floating otherwise)
XPDN NG PDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire load of the gate line across the 12-unit array
CWNG NG VSS 10f

*--- NMOS outputs: same unit as the diode -----------------------------------------------
* BIASC: 2 units = 5 uA
XC1 BIASC NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 BIASC NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* BIASB: 4 units = 10 uA
XB1 BIASB NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 BIASB NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 BIASB NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4 BIASB NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS feed: 2 units = 5 uA into the PMOS diode
XF1 PG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 PG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

*--- PMOS mirror for the VREF leg: 2 diode units, 9 output units (22.5 uA) ---------------
* lvt so the diode node stays near 0.65 V at ss_cold, 1.71 V (a regular pfet_01v8 at long L
* needs Vsg of 1.4 V and would leave the feed NMOS no headroom). Unit W/L = 2/8 at 2.5 uA:
* Vov about 0.55 V keeps gm/I low (mismatch and noise into the 12.7 kOhm); L = 8 keeps the
* output resistance up for the 0.5 V Vds difference between diode and outputs.
XP0A PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP0B PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 VREF PGF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 VREF PGF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 VREF PGF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 VREF PGF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5 VREF PGF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6 VREF PGF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP7 VREF PGF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP8 VREF PGF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP9 VREF PGF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PD: PMOS gate line to VDD
XPUP PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire load of the PMOS gate line across 11 units
CWPG PG VSS 8f

*--- Noise filter on the output gates PGF ---------------------------------------------------
* PGF is fed from PG through XRF, a long lvt NMOS at Vds = 0 (triode, weak inversion), with CF
* to VDD. Its conductance is set by a defined current, not by leakage: XRR, a diode from VGF
* down into PG carrying I_r (XIR), gives XRF the same Vgs and Vsb, so
* g(XRF) = (I_r / Ut) x (W/L of XRF)/(W/L of XRR) = (50 nA / 26 mV) / 1500, about 1.3 nS:
* R_f about 0.6 GOhm in the op at tt, tau with the 2.8 pF of PGF about 1.7 ms. Noise goes with R_f x CF^2 (the
* filter's own kT/C tail above the CDS corner 1/T); R_f is held under 1 GOhm so that junction
* leakage into PGF (about 1 pA a junction) moves PGF by about 1 mV.
* NMOS, referred upward from PG: PG sits only 0.51 V above VSS at ss_cold, too low for a PMOS
* replica referred downward (its Vt with the body at VDD is above 0.8 V there: it starved,
* R_f went to TOhm and VREF fell to 0.18 V in an operating point). VGF = PG + 0.6 V or so.
XRF PGF VGF PG VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XRR: W/L 32/1, deep weak inversion at I_r (so is XRF at the same Vgs)
XRR VGF VGF PG VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* I_r source: a PMOS on the diode's gate PG, four 0.42/20 in series (W/L = 0.42/80, a 1/48
* copy of the 2/8 unit): about 50 nA, entering PG through XRR, so the diode carries 1 % less
* (the VREF resistor keeps its 26.3 um). Off in PD with PG at VDD.
XIRA VGF PG IRA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRB IRA PG IRB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRC IRB PG IRC VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRD IRC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CF: 1.5 pF MIM (27.4 x 27.4 um) from PGF to VDD, beside the outputs' 1.3 pF of gate; to VDD so
* that supply steps are common to the outputs' sources and gates
XCF PGF VDD sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
* Fast-settle bypass PG-PGF, a transmission gate: on in PD and for about 3.3 us after PD falls
* (FS high, FSG low), so PGF follows PG within the wake budget; off afterwards. The NMOS half
* does the work (PG sits near 0.7 V, Vgs 1.1 V: a few kOhm); minimum sizes, so the charge kick
* on the 2.8 pF of PGF is about 0.1 mV.
XFSN PGF FS PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFSP PGF FSG PG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
CWPGF PGF VSS 6f

*--- Fast-settle one-shot -------------------------------------------------------------------
* TD is held at VDD in PD (XTDP, gate PDB). After PD falls, XTDN (a narrow device on the NMOS
* gate line, about 0.15 uA) discharges CT; FSG = not TD rises as TD crosses about 0.9 V:
* 0.58 pF x 0.9 V / 0.15 uA = 3.3 us. Once TD is low XTDN sits at Vds = 0: no static current.
XTDP TD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTDN TD NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT: one MIM of 17 x 17 um, 0.58 pF (linear, unlike a MOS cap over this swing)
XCT TD VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* FSG = not TD: L = 1 limits the crowbar current while TD ramps through the threshold
XI3P FSG TD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3N FSG TD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* FS = not FSG, for the NMOS half of the bypass
XI4P FS FSG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4N FS FSG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*--- VREF load: res_high_po and MIM bypass ----------------------------------------------
* 12.7 kOhm in two series segments (w = 1.41 standard width; 2 x 26.3 um, 6.33 kOhm each
* at tt): 0.283 V at 22.3 uA. Thermal noise only; filtered by the 20 pF to sqrt(kT/C) = 14 uV.
XR1 VREF VR VSS sky130_fd_pr__res_high_po w=1.41 l=26.3
XR2 VR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=26.3
* 20 pF: 11 separate MIM units of 30 x 30 um (the generator's maximum), 1.82 pF each;
* tau = 12.7k x 20p = 0.25 us (<= 0.38 us), so VREF is within 1 mV 3 us after PD falls.
XM1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM6 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM7 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM8 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM9 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM10 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XM11 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* PD: VREF to VSS. L = 0.5 keeps its off-leakage (a DC load on VREF when on) in the pA range.
XPDV VREF PDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load of VREF inside the block
CWVR VREF VSS 10f

.ends bias
