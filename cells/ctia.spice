* ctia: capacitive transimpedance amplifier of the clear-frame channel.
* Two-stage Miller OTA (PMOS lvt input pair, NMOS lvt mirror load, NMOS common-source second
* stage with a PMOS current-source load, MIM Miller cap with a poly nulling resistor) and the
* integration capacitor Cint (one kit MIM, 0.15 pF) from IN to VC, and a limit on VC's swing
* (about VDD - 0.35 V) for overload.
* Photocurrent leaves IN, so VC ramps up from VREF (0.26 to 0.35 V) by up to 0.72 V in 90 us.
*
* Currents (the bias block sinks 5 uA from BIASC; PMOS mirror unit W/L = 10/4 per 5 uA):
*   BIASC diode 5 uA + input-pair tail 55 uA + second stage 30 uA + swing limit 2 x 2 uA = 94 uA
*   (93 uA in ctia_loop at tt before the swing limit). The 70 uA budget is exceeded on purpose: the power row has room (0.63 of 0.8 mW)
*   and the current buys read noise; the ceiling agreed for the CTIA is 95 uA.
* What sets the sizes:
*   - noise: the CDS-weighted white noise at VC goes as kT/(beta*Cc) at a given beta*GBW
*     (beta = Cint/C_IN, about 0.22), so Cc is large (16 pF) and gm1 follows it; the pair's and
*     the mirror's white noise are about equal (gm3/gm1 = 0.6, set by the mirror's headroom).
*     The input-pair gate capacitance lowers beta, so the pair's area is held to 75 um^2 each.
*     CTIA alone, at the hold cap with the filtered bias block: about 82 uV (was 94 uV with
*     Cc 10 pF and a 30 uA tail).
*   - bandwidth: GBW = gm1/(2 pi Cc), gm1 about 350 uS (tail 55 uA, weak to moderate
*     inversion), so beta*GBW is about 0.80 MHz at tt and 0.70 MHz at ss_hot (>= 0.6).
*   - stability with 8 pF (wake-up, unity feedback): gm6 about 0.45 mS puts the output pole near
*     gm6/(2 pi (CL + C1)) = 8 MHz, and the nulling zero (Rz about 3.4 kOhm) sits near it.
*   - headroom at ss_cold, 1.71 V, VREF 0.26 V: lvt pair with its n-well on VDD (the body effect
*     lifts the tail, giving the pair about 0.35 V of Vsd over the mirror's 0.70 V gate).
*   - systematic offset: the second-stage NMOS is a regular-Vt device in weak inversion whose Vgs
*     at 30 uA tracks the lvt mirror's Vgs at 27.5 uA in strong inversion (0.67 V at tt) over the
*     corners, so X2 sits at X1 and the pair and mirror are balanced (VC - VREF within 1.5 mV).
* Power-down (PD high): BIASC is pulled to VDD (every PMOS mirror off, the BIASC diode too), the
* NMOS mirror gate and the second-stage gate go to VSS, VC is pulled to VSS.

* ---------------------------------------------------------------------------------------------
* ctia_ota: the OTA alone (private to this cell).
* INN inverting (the detector node IN), INP non-inverting (VREF), OUT (VC).
.subckt ctia_ota INN INP OUT BIASC PD VDD VSS

* PD buffer: two regular-Vt inverters on VDD (PD arrives at vdig through 1 kOhm). The first
* inverter's PMOS has L = 1: with PD high at vdig 0.18 V below VDD it sits at Vsg = 0.18 V, where a
* 0.15 um PMOS leaks about 0.3 uA at ff_hot (DIBL); at L = 1 it leaks pA.
XIP1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 PDD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 PDD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS mirror from the 5 uA the bias block sinks. Unit W/L = 10/4: strong inversion (Vov about
* 0.25 V) for matching and low mirrored noise; lvt so that BIASC stays near 0.8 V or more for the
* bias block's NMOS at ss_cold.
XMPD BIASC BIASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail, 11 units: 55 uA
XMP5 TAIL BIASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=110 l=4 ad=31.9 as=31.9 pd=220.58 ps=220.58
* second-stage load, 6 units: 30 uA; Vsd(sat) about 0.25 V leaves VC up to about VDD - 0.3 V
XMP7 OUT BIASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* input pair, lvt for headroom at VREF 0.26 V, ss_cold; 60/1.25 near weak inversion at 27.5 uA
* (gm/Id about 12.5); n-well on VDD (see headroom above); area 75 um^2 each: 1/f against beta
XMP1 X1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMP2 X2 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1.25 ad=17.4 as=17.4 pd=120.58 ps=120.58

* NMOS mirror load, lvt W/L = 29/8 at 27.5 uA: the current density (and so Vgs, 0.67 V at tt)
* of the former 16/8 at 15 uA, so the second stage's Vgs still tracks it (offset); strong
* inversion, gm3/gm1 about 0.6 (its thermal noise), area 232 um^2 each (its 1/f), long L for
* the first stage's gain
XMN3 X1 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=29 l=8 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMN4 X2 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=29 l=8 ad=8.41 as=8.41 pd=58.58 ps=58.58

* second stage: regular-Vt W/L = 80/5 at 30 uA, weak inversion, gm6 about 0.45 mS; its Vgs tracks
* the mirror's (systematic offset, above); L = 5 for gain at VC = VREF (Vds 0.3 V)
XMN6 OUT X2 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Miller compensation: Cc = 16.3 pF as two 8.2 pF MIMs stacked in one footprint (m3 and m4 MIM,
* 64 x 64 um), bottom plates (c1, the larger parasitic) on OUT, which the second stage drives;
* nulling resistor about 3.4 kOhm (zero near the output pole with 8 pF), res_high_po 1.41 x 14 um
XCC CCM OUT sky130_fd_pr__cap_mim_m3_1 w=64 l=64
XCC2 CCM OUT sky130_fd_pr__cap_mim_m3_2 w=64 l=64
XRZ X2 CCM VSS sky130_fd_pr__res_high_po w=1.41 l=14

* power-down switches
XMPU BIASC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMX1 X1 PDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2 X2 PDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VC pull-down: L = 0.5 keeps its off-leakage from VC negligible
XMOD OUT PDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VC swing limit (design review R12). Past full scale the second stage would pull VC to VDD; the
* bank's lvt switches, gates at VDD, would then sit at Vsg = 0 and leak into the pair held for its
* read. MCL sinks the second stage's 30 uA once VC nears SCL = VDD - 2 uA x 175 kOhm (about VDD -
* 0.35 V; 0.30 V at the resistor's low corner): MRL is its 1/20 replica at 2 uA with its source on
* SCL, so MCL carries 20 x 2 uA = 40 uA (> 30 uA) with its source at SCL, and VC stops there. An lvt
* PMOS at 85 C, ff, leaks about 1 decade less per 85 mV below Vsg = 0 (0.6 nA at -0.29 V, 40 pA at
* -0.39 V, 1.68/0.35 um, ngspice op): 0.25 V left 15.6 mV on a held pair at ff_hot (overload
* bench). Below the knee MCL only loads the OTA's output, whose loop keeps VC right: at the highest
* normal VC (about 1.12 V, ff at 1.71 V, the tightest crossing) it is 0.29 V below the knee, about
* 1e-3 of its 40 uA. Regular-Vt devices: least leakage into VC while off.
* PD: BIASC at VDD stops the 2 uA legs and GCL rises to SCL, so MCL is off and nothing draws.
XMCLR GCLN BIASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCLD GCLN GCLN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLS GCL GCLN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCL VDD SCL VSS sky130_fd_pr__res_high_po w=0.35 l=174.5
XMRL GCL GCL SCL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL VSS GCL OUT VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* estimated wire loads (to VSS)
CWIN INN VSS 3f
CWOUT OUT VSS 10f
CWX2 X2 VSS 3f
.ends ctia_ota

* ---------------------------------------------------------------------------------------------
* ctia: IN is Cint's top plate (the detector node), INN the OTA's inverting input. The two are wired
* together in the top level, cells/clear_frame.spice, so that a loop-gain bench can break the
* integrating loop at a port of the cell, on the extracted netlist too (design review R16).
.subckt ctia IN INN VREF VC BIASC PD VDD VSS
XOTA INN VREF VC BIASC PD VDD VSS ctia_ota
* Cint: one MIM, (8.51 + 0.15)^2 um^2 * 2 fF/um^2 = 0.150 pF; top plate (c0) on IN, the
* sensitive node, bottom plate (the larger parasitic) on VC, which the OTA drives.
XCINT IN VC sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
.ends ctia
