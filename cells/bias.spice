* bias: switched bias mirror and VREF for the clear-frame readout channel
*
* IBIAS  10 uA sourced into the pin by the bench; taken in a diode-connected NMOS (XN0*)
*        through a series switch (XSI) that opens in power-down, releasing the pin.
* BIASC  sinks 5 uA  (2 NMOS units of 2.5 uA) from the CTIA's diode-connected PMOS.
* BIASB  sinks 10 uA (4 NMOS units) from the buffer pair's diode-connected PMOS.
* VREF   0.285 V at tt: 22.5 uA (9 lvt PMOS units of 2.5 uA, fed by a 5 uA diode of 2 units)
*        through 12.7 kOhm of res_high_po, bypassed by 20 pF of MIM (11 units of 30 x 30 um).
*        tau = 0.25 us at tt. Nominal set 15 mV under 0.30 V: res high (+13.8%) at 85 C
*        (+2.8%, TC1 +514 ppm/K) with ff poly CD gives 0.340 V, and mirror mismatch adds
*        3 x 2.8 mV, so the worst corner stays under 0.35 V.
* PD     high = off, from vdig through 1 kOhm: buffered by two inverters on VDD (PDB, PDD).
*        In PD: NMOS mirror gate to VSS, PMOS mirror gate to VDD, VREF to VSS, IBIAS open.
*
* Noise (first cut, open): the reference chain (bench mirror, NMOS diode and 5 uA feed, PMOS
*        diode) reaches VREF with a current gain of 4.5 and dominates: 104 uV rms above 1 kHz
*        at tt against the 14 uV of the resistor alone. A gate filter on the 9 output units
*        needs R x C^2 large (about 50 MOhm, 10 pF) with a fast-settle path for wake-up.
*
* No start-up circuit: every current derives from the external IBIAS; there is no
* self-biased loop with a zero-current state.
*
* VDD current when on: 22.5 (VREF leg) + 5 (PMOS diode feed) = 27.5 uA from this block's VDD
* pin, plus the 15 uA its outputs sink from the consumers' VDD: 42.5 uA of the 45 uA budget.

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
XP1 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP7 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP8 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP9 VREF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PD: PMOS gate line to VDD
XPUP PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire load of the PMOS gate line across 11 units
CWPG PG VSS 8f

*--- VREF load: res_high_po and MIM bypass ----------------------------------------------
* 12.7 kOhm in two series segments (w = 1.41 standard width; 2 x 26.3 um, 6.33 kOhm each
* at tt): 0.285 V at 22.5 uA. Thermal noise only; filtered by the 20 pF to sqrt(kT/C) = 14 uV.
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
