.subckt buffer_pair_bias BIASB PD VCP VCN VABP VABN VSW VBT PDB PDI VDD VSS
* power-down logic
* regular devices: low leakage when vdig < VDD
XIP1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second inverter: PDI high = off
XIP2 PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* BIASB diode, lvt: BIASB high; every tail and leg at its density, 0.1 V of degeneration
XBD BIASB BIASB SBD VDD sky130_fd_pr__pfet_01v8_lvt w=18.75 l=1 ad=5.438 as=5.438 pd=38.08 ps=38.08
XRBD VDD SBD VSS sky130_fd_pr__res_high_po w=0.35 l=8.951
* pd: BIASB to VDD, every PMOS source off
XBDX BIASB PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nmos reference: 2 uA into a diode
* 2 uA leg
XR1 VNB BIASB SR1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 ad=1.087 as=1.087 pd=8.08 ps=8.08
XRR1 VDD SR1 VSS sky130_fd_pr__res_high_po w=0.35 l=50.156
* reference diode
XR2 VNB VNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pd: sinks off
XR2X VNB PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VCP = VDD - 2 uA x RCP - Vsg: about 0.46 V across the top sources and their resistors
XRCP VDD XCP VSS sky130_fd_pr__res_high_po w=0.35 l=221.911
* replica of the PMOS cascodes at 2 uA (their 32 uA density)
XCP1 VCP VCP XCP VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 2 uA sink
XCP2 VCP VNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pd: VCP to VDD
XCPX VCP PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VCN = Vgs + 2 uA x RCN: about 0.42 V across the bottom mirror and its resistors
* 2 uA leg
XCN1 VCN BIASB SCN VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 ad=1.087 as=1.087 pd=8.08 ps=8.08
XRCN1 VDD SCN VSS sky130_fd_pr__res_high_po w=0.35 l=50.156
* replica of the NMOS cascodes at 2 uA (their 32 uA density)
XCN2 VCN VCN XCN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCN XCN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=180.374
* pd: VCN to VSS
XCNX VCN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VABP: class-AB reference, lvt replicas of MOP and MABP at 4 uA
* replica of MOP at 4 uA: sets the output quiescent current
XAP1 XAP XAP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* replica of MABP at 4 uA
XAP2 VABP VABP XAP XAP sky130_fd_pr__pfet_01v8_lvt w=2.67 l=0.5 ad=0.774 as=0.774 pd=5.92 ps=5.92
* 4 uA sink
XAP3 VABP VNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pd: VABP to VDD
XAPX VABP PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VABN: class-AB reference, lvt replicas of MON and MABN at 4 uA
* 4 uA leg
XAN0 VABN BIASB SAN VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRAN0 VDD SAN VSS sky130_fd_pr__res_high_po w=0.35 l=24.403
* replica of MABN at 4 uA
XAN2 VABN VABN XAN VSS sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.5 ad=0.386 as=0.386 pd=3.24 ps=3.24
* replica of MON at 4 uA
XAN1 XAN XAN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* pd: VABN to VSS
XANX VABN PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBT: top-source gate, their 1/8 replica at 4 uA
* replica of T1/T2 at 4 uA (their 32 uA density)
XBT VBT VBT SBT VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 ad=1.087 as=1.087 pd=8.08 ps=8.08
XRBT VDD SBT VSS sky130_fd_pr__res_high_po w=0.35 l=76.739
* 4 uA sink, W trimmed for the L = 1 mirror's drain-voltage error
XBT2 VBT VNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.54 l=1 ad=0.447 as=0.447 pd=3.66 ps=3.66
* pd: VBT to VDD
XBTX VBT PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VSW: handover level of the current switch
* 2 uA leg
XSW0 VSW BIASB SSW VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 ad=1.087 as=1.087 pd=8.08 ps=8.08
XRSW0 VDD SSW VSS sky130_fd_pr__res_high_po w=0.35 l=50.156
* VSW = 2 uA x R, VREF's resistor kind: the handover tracks it
XRSW VSW VSS VSS sky130_fd_pr__res_high_po w=0.35 l=258.255
.ends buffer_pair_bias

.subckt buffer_pair_amp INP INN OUT BIASB VCP VCN VABP VABN VSW VBT PDB PDI VDD VSS
* input stage
* tail 34 uA: slew 34 uA / 2 pF, about 16 V/us
XTP VT BIASB STP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRTP VDD STP VSS sky130_fd_pr__res_high_po w=0.35 l=1.869
* pmos pair W 10, body on its tail: gm 165 uS at 17 uA (gm/Id 10) over the summing stage's
* noise, GBW 11 MHz on 2 pF; low Vsg keeps the current switch off at VREF
XP1 BL INN VT VT sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 BR INP VT VT sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* current switch, two units = the pair: takes the tail as the input passes VSW
XS1 NSW VSW VT VT sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 NSW VSW VT VT sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* switch current mirror, 1:1 into the NMOS tail
XSD NSW NSW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nmos tail, low Vdsat: works from an input of 0.4 V
XTN VTN NSW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* native pair W 2 (Vt 0.2 V): gm 105 uS at 13 uA, near the pmos pair's; on down to VSW at ss_cold
XN1 TL INN VTN VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 TR INP VTN VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* folded-cascode summing stage
* top sources 29 uA, near the nmos tail (little clipping when slewing); 0.27 V on 9.4 kOhm:
* noise 4kT/R, a third of a plain lvt source's
XT1 TL VBT ST1 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XT2 TR VBT ST2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XRT1 VDD ST1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.411
XRT2 VDD ST2 VSS sky130_fd_pr__res_high_po w=0.35 l=8.411
* pmos cascodes
XC1 DL VCP TL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC2 A VCP TR VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nmos cascodes
XC3 DL VCN BL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC4 B VCN BR VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bottom mirror, wide-swing, 20 to 46 uA; W 32 for a low Vdsat; 0.23 V on 5 kOhm: noise 4kT/R
XB1 BL DL SB1 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XB2 BR DL SB2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRB1 SB1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3.842
XRB2 SB2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3.842
* class-AB control between the output gates A and B
* translinear loop with AP1/AP2
XABP B VABP A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* translinear loop with AN1/AN2
XABN A VABN B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage
* output pmos, L = 1 for gain; Iq 18 to 28 uA, gm2 = gmp + gmn 430 to 600 uS
XOP OUT A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* output nmos
XON OUT B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* miller caps 2 x 1 pF (noise kT/Cc, GBW 11 MHz with gm1 165 uS); 8 kOhm nulling resistors:
* PM 65 to 87 deg
XCC1 A1 OUT sky130_fd_pr__cap_mim_m3_1 w=22.361 l=22.361
XRZ1 A A1 VSS sky130_fd_pr__res_high_po w=0.35 l=6.957
XCC2 B1 OUT sky130_fd_pr__cap_mim_m3_1 w=22.361 l=22.361
XRZ2 B B1 VSS sky130_fd_pr__res_high_po w=0.35 l=6.957
* power-down
* pd: output pmos off
XXA A PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pd: output nmos gate low
XXB B PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pd: OUT to VSS, about 1 kOhm
XXO OUT PDI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends buffer_pair_amp

.subckt buffer_pair BINR BINS FBR FBS OUTR OUTS BIASB PD VDD VSS
XBIAS BIASB PD VCP VCN VABP VABN VSW VBT PDB PDI VDD VSS buffer_pair_bias
XR BINR FBR OUTR BIASB VCP VCN VABP VABN VSW VBT PDB PDI VDD VSS buffer_pair_amp
XS BINS FBS OUTS BIASB VCP VCN VABP VABN VSW VBT PDB PDI VDD VSS buffer_pair_amp
.ends buffer_pair
