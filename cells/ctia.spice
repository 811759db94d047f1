.subckt ctia_ota INN INP OUT BIASC PD VDD VSS

* pd buffer
* L = 1: pA, not 0.3 uA at ff_hot, at Vsg 0.18 V (PD at vdig)
XIP1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 PDD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 PDD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos mirror, unit 10/4 per 5 uA: Vov 0.25 V for matching and noise; lvt keeps BIASC
* near 0.8 V for the bias block at ss_cold
XMPD BIASC BIASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail, 11 units: 55 uA
XMP5 TAIL BIASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=110 l=4 ad=31.9 as=31.9 pd=220.58 ps=220.58
* second-stage load, 6 units: 30 uA; VC up to about VDD - 0.3 V
XMP7 OUT BIASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* input pair: lvt for VREF 0.26 V at ss_cold, n-well on VDD; 60/1.25 at 27.5 uA, gm/Id 12.5
* (gm1 350 uS, beta x GBW 0.8 MHz); 75 um^2 each: 1/f against beta
XMP1 X1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMP2 X2 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1.25 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mirror load: lvt 29/8 at 27.5 uA, Vgs 0.67 V like XMN6's (offset); gm3/gm1 0.6; 232 um^2
* each for 1/f; long L for gain
XMN3 X1 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=29 l=8 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMN4 X2 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=29 l=8 ad=8.41 as=8.41 pd=58.58 ps=58.58

* second stage: 80/5 at 30 uA, weak inversion, gm6 0.45 mS (output pole 8 MHz on 8 pF); Vgs
* tracks the mirror's (VC - VREF within 1.5 mV); L = 5 for gain at Vds 0.3 V
XMN6 OUT X2 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* miller compensation: Cc 16.4 pF (noise kT/(beta Cc)) in 3 x 2 stacked units of 2.74 pF, one
* footprint each; m3 MIM 26.1 um, bottom plate on OUT; m4 MIM flipped (top on OUT), 25.9 um to
* clear the m3 MIM's end contact: the shared metal4 is CCM; Rz 3.4 kOhm (1.41 x 14 um): zero
* near the output pole
XCC1 CCM OUT sky130_fd_pr__cap_mim_m3_1 w=26.1 l=26.1
XCC2 CCM OUT sky130_fd_pr__cap_mim_m3_1 w=26.1 l=26.1
XCC3 CCM OUT sky130_fd_pr__cap_mim_m3_1 w=26.1 l=26.1
XCC4 CCM OUT sky130_fd_pr__cap_mim_m3_1 w=26.1 l=26.1
XCC5 CCM OUT sky130_fd_pr__cap_mim_m3_1 w=26.1 l=26.1
XCC6 CCM OUT sky130_fd_pr__cap_mim_m3_1 w=26.1 l=26.1
XCD1 OUT CCM sky130_fd_pr__cap_mim_m3_2 w=25.9 l=25.9
XCD2 OUT CCM sky130_fd_pr__cap_mim_m3_2 w=25.9 l=25.9
XCD3 OUT CCM sky130_fd_pr__cap_mim_m3_2 w=25.9 l=25.9
XCD4 OUT CCM sky130_fd_pr__cap_mim_m3_2 w=25.9 l=25.9
XCD5 OUT CCM sky130_fd_pr__cap_mim_m3_2 w=25.9 l=25.9
XCD6 OUT CCM sky130_fd_pr__cap_mim_m3_2 w=25.9 l=25.9
XRZ X2 CCM VSS sky130_fd_pr__res_high_po w=1.41 l=14

* power-down switches
XMPU BIASC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMX1 X1 PDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2 X2 PDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VC pull-down, L = 0.5: negligible off-leakage
XMOD OUT PDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* swing limit: VC stops at SCL = VDD - 2 uA x 175 kOhm (about VDD - 0.35 V), where a held
* pair's lvt switches leak a decade less per 85 mV (40 pA at -0.39 V, ff_hot); regular Vt:
* least leakage into VC
XMCLR GCLN BIASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCLD GCLN GCLN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLS GCL GCLN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCL VDD SCL VSS sky130_fd_pr__res_high_po w=0.35 l=174.5
* 1/20 replica of XMCL at 2 uA: XMCL sinks 40 uA (> 30 uA) at SCL
XMRL GCL GCL SCL VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL VSS GCL OUT VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends ctia_ota

.subckt ctia IN INN VREF VC BIASC PD VDD VSS
XOTA INN VREF VC BIASC PD VDD VSS ctia_ota
* Cint: (8.325 + 0.15)^2 um^2 x 2 fF/um^2 = 0.144 pF, and 3 fF from its drawn top contact to VC:
* 0.147 pF, 2% under 0.15 pF so that the drawn macro's full scale (read gain about 0.97) sits
* midway between its limits at ss_cold and ff_hot; top plate on IN
XCINT IN VC sky130_fd_pr__cap_mim_m3_1 w=8.325 l=8.325
.ends ctia
