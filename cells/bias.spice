.subckt bias IBIAS PD VREF BIASC BIASB VDD VSS

* pd buffer
* L = 0.5: low subthreshold current with PD at vdig 1.71 V under VDD 1.89 V
XI1P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second inverter: three pull-down gates, minimum sizes
XI2P PDD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N PDD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference input
* switch W = 4: 10 mV at 10 uA, outside the diode's gate-drain loop
XSI NG PDB IBIAS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit 4/8 at 2.5 uA: Vov 0.12 V, outputs saturated down to 0.2 V; L = 8 for output resistance
* and matching (32 um^2); gate line 2.5 pF, 0.2 us on 10 uA
XN0A NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN0B NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN0C NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN0D NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pd: gate line to VSS
XPDN NG PDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nmos outputs
* BIASC: 2 units = 5 uA
XC1 BIASC NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 BIASC NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* BIASB: 4 units = 10 uA
XB1 BIASB NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 BIASB NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 BIASB NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4 BIASB NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos feed: 2 units = 5 uA
XF1 PG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 PG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror, 2 diode and 9 output units: 22.5 uA
* lvt: PG near 0.65 V at ss_cold, 1.71 V; 2/8 at 2.5 uA, Vov 0.55 V: low gm/I for mismatch and
* noise into 12.7 kOhm; L = 8 for output resistance over the 0.5 V Vds difference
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
* pd: gate line to VDD
XPUP PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* noise filter
* XRF, lvt at Vds = 0 with CF: R_f = (Ut / 50 nA) x 1500, about 0.6 GOhm, tau 1.7 ms on
* 2.8 pF; under 1 GOhm: 1 pA of junction leakage moves PGF 1 mV; nmos, referred up from PG
* (0.51 V at ss_cold)
XRF PGF VGF PG VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XRR 32/1: deep weak inversion at I_r
XRR VGF VGF PG VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* I_r: four 0.42/20 in series (0.42/80, 1/48 of the 2/8 unit): about 50 nA
XIRA VGF PG IRA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRB IRA PG IRB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRC IRB PG IRC VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRD IRC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CF 1.5 pF (27.4 um square), to VDD: supply steps common to the outputs' gates and sources
XCF PGF VDD sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
* fast-settle bypass, on in PD and 3.3 us after; minimum sizes: 0.1 mV of kick on 2.8 pF
XFSN PGF FS PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFSP PGF FSG PG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fast-settle one-shot
* XTDN 0.42/8 on NG, about 0.15 uA: 0.58 pF x 0.9 V / 0.15 uA = 3.3 us, no static current
XTDP TD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTDN TD NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT 17 x 17 um MIM, 0.58 pF: linear over the swing
XCT TD VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* FSG = not TD; L = 1 limits the crowbar current as TD ramps
XI3P FSG TD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3N FSG TD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* FS = not FSG
XI4P FS FSG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4N FS FSG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vref load
* 12.7 kOhm, two 1.41 x 26.3 um: 0.283 V at 22.3 uA, 15 mV under 0.30 V so that res high at
* 85 C (0.340 V) plus 3 x 2.8 mV of mismatch stays under 0.35 V
XR1 VREF VR VSS sky130_fd_pr__res_high_po w=1.41 l=26.3
XR2 VR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=26.3
* 20 pF, 11 units of 30 x 30 um: tau 0.25 us, VREF within 1 mV 3 us after PD falls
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
* pd: VREF to VSS; L = 0.5: pA of off-leakage
XPDV VREF PDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
