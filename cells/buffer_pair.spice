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
XRBT VDD SBT VSS sky130_fd_pr__res_high_po w=0.35 l=52
* 4 uA sink, W trimmed for the L = 1 mirror's drain-voltage error
XBT2 VBT VNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.54 l=1 ad=0.447 as=0.447 pd=3.66 ps=3.66
* pd: VBT to VDD
XBTX VBT PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VSW: handover level of the current switch
* 2 uA leg
XSW0 VSW BIASB SSW VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 ad=1.087 as=1.087 pd=8.08 ps=8.08
XRSW0 VDD SSW VSS sky130_fd_pr__res_high_po w=0.35 l=50.156
* VSW = 2 uA x R, VREF's resistor kind: the handover tracks it; low enough that the native pair
* carries half the tail by mid-range
XRSW VSW VSS VSS sky130_fd_pr__res_high_po w=0.35 l=220
.ends buffer_pair_bias

.subckt buffer_pair_amp INP INN OUT BIASB VCP VCN VABP VABN VSW VBT PDB PDI VDD VSS
* input stage
* tail 36 uA: slew 36 uA / 1.6 pF, about 22 V/us
XTP VT BIASB STP VDD sky130_fd_pr__pfet_01v8_lvt w=63.5 l=1 ad=18.415 as=18.415 pd=127.58 ps=127.58
XRTP VDD STP VSS sky130_fd_pr__res_high_po w=0.35 l=1.71
* pmos pair, two units a side (WL 18: 3.6 mV pair sigma at the lvt 10.9 mV um); more area costs
* input capacitance where the switch holds VT
XP1A BL INN SP1 VW sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1B BL INN SP1 VW sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2A BR INP SP2 VW sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2B BR INP SP2 VW sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 46 mV on 2.55 kOhm a side: gm/Id 6 at 18 uA for slew, gm 110 uS
XRP1 VT SP1 VSS sky130_fd_pr__res_high_po w=2.85 l=21.1
XRP2 VT SP2 VSS sky130_fd_pr__res_high_po w=2.85 l=21.1
* the pair's well follows INP through a 1/10 replica at 2 uA, so its gate capacitance stays
* bootstrapped while the switch holds VT
XW1 VSS INP VW VW sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XWS VW BIASB SWS VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 ad=1.087 as=1.087 pd=8.08 ps=8.08
XRWS VDD SWS VSS sky130_fd_pr__res_high_po w=0.35 l=50.156
* current switch, two units: takes the tail as the input passes VSW
XS1 NSW VSW SW1 VT sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 NSW VSW SW2 VT sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 10 kOhm a side: VT keeps following over the handover, which slides over the whole range
XRSW1 VT SW1 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRSW2 VT SW2 VSS sky130_fd_pr__res_high_po w=0.35 l=9
* switch current mirror, 1:1 into the NMOS tail: the native side gets the whole tail
XSD NSW NSW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nmos tail, low Vdsat
XTN VTN NSW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* native pair, two units a side (WL 14.4: 3.1 mV pair sigma at 1.37 x 6 mV um); each um of
* width adds about 0.86 fF at the input: W 8 keeps the extracted read gain above 0.97 at ff_hot
XN1A TL INN SN1 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1B TL INN SN1 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2A TR INP SN2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2B TR INP SN2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 6 kOhm a side: native gm about 110 uS at 18 uA, near the pmos pair's
XRN1 SN1 VTN VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
XRN2 SN2 VTN VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
* folded-cascode summing stage
* top sources about 33 uA, so the native side slews at 20 V/us, clipped at their current; 0.2 V
* on 6 kOhm; poly 1.41 wide: 0.3% matching instead of 2%
XT1 TL VBT ST1 VDD sky130_fd_pr__pfet_01v8_lvt w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
XT2 TR VBT ST2 VDD sky130_fd_pr__pfet_01v8_lvt w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
XRT1 VDD ST1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.85
XRT2 VDD ST2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.85
* pmos cascodes
XC1 DL VCP TL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC2 A VCP TR VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nmos cascodes
XC3 DL VCN BL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC4 B VCN BR VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bottom mirror, wide-swing; W 32 for a low Vdsat; 4.8 kOhm on poly 2.85 wide (0.2% matching: the
* 0.35 wide poly's 3% was most of the offset)
XB1 BL DL SB1 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XB2 BR DL SB2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRB1 SB1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=40.8
XRB2 SB2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=40.8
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
* miller caps 2 x 0.8 pF (GBW 11 MHz with gm1 110 uS); 8.9 kOhm nulling resistors: PM 52 deg at
* ss, -40 C, res and cap low, and settling unslowed at ss_cold
XCC1 A1 OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRZ1 A A1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.0
XCC2 B1 OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRZ2 B B1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.0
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
