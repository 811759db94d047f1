* ping-pong cds after Huang Zhang-Cheng et al., "Low noise readout circuit for infrared focal
* plane array: in integration while read", Journal of Infrared and Millimeter Waves, 2011
.subckt sample_bank VC VREF SH1R SH1S SH2R SH2S ST1 ST2 PRE BINR BINS PD VDD VSS

* pd inverter, minimum: it drives seven NAND inputs (~10 fF)
Xpdin pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdip pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* control gates: NAND2(ctl, pdb) to the PMOS gate, an inverter to the NMOS gate; 0.84/0.15
* NANDs and 0.42/0.84 inverters drive a TG's 4 fF in well under 1 ns
* SH1R
Xsh1rgna sh1r_b SH1R sh1rg_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh1rgnb sh1rg_m pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh1rgpa sh1r_b SH1R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh1rgpb sh1r_b pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh1rin sh1r_on sh1r_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh1rip sh1r_on sh1r_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* SH1S
Xsh1sgna sh1s_b SH1S sh1sg_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh1sgnb sh1sg_m pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh1sgpa sh1s_b SH1S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh1sgpb sh1s_b pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh1sin sh1s_on sh1s_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh1sip sh1s_on sh1s_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* SH2R
Xsh2rgna sh2r_b SH2R sh2rg_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh2rgnb sh2rg_m pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh2rgpa sh2r_b SH2R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh2rgpb sh2r_b pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh2rin sh2r_on sh2r_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh2rip sh2r_on sh2r_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* SH2S
Xsh2sgna sh2s_b SH2S sh2sg_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh2sgnb sh2sg_m pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh2sgpa sh2s_b SH2S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh2sgpb sh2s_b pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsh2sin sh2s_on sh2s_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh2sip sh2s_on sh2s_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ST1
Xst1gna st1_b ST1 st1g_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst1gnb st1g_m pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst1gpa st1_b ST1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst1gpb st1_b pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst1in st1_on st1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xst1ip st1_on st1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ST2
Xst2gna st2_b ST2 st2g_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst2gnb st2g_m pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst2gpa st2_b ST2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst2gpb st2_b pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst2in st2_on st2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xst2ip st2_on st2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PRE
Xpregna pre_b PRE preg_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpregnb preg_m pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpregpa pre_b PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpregpb pre_b pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprein pre_on pre_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpreip pre_on pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tracking filter: 49.1 kOhm and the 2 pF tracking cap, a 1.6 MHz pole on the CTIA's wideband
* noise; ramp lag 8 mV/us x 0.1 us = 0.8 mV, a gain term; reset sample settled to e^-15;
* 0.69 um: a width the kit's generator draws
XRtrk VC vcf VSS sky130_fd_pr__res_high_po w=0.69 l=103
* pair isolation: each pair's sample switches sit on vcfk, joined to vcf while SHkS is high and
* held at VREF otherwise, so they never see VC near its limit (0.1 nA of leakage at ff_hot); TG
* the sample TG's size (+12 kOhm); shunt 0.42/8, about 70 kOhm: vcfk within 0.1 mV of VREF
Xpi1n vcf sh1s_on vcf1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpi1p vcf sh1s_b vcf1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpi1s vcf1 sh1s_b VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi2n vcf sh2s_on vcf2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpi2p vcf sh2s_b vcf2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpi2s vcf2 sh2s_b VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sample switches: lvt TGs (no dead band at ss_cold), 0.84/0.15 and 1.68/0.35: Ron <= 13 kOhm
* from 0.2 to 1.4 V at ss_cold, tau 26 ns on 2 pF; about 3 fF of gate charge a device
Xscr1n vcf1 sh1r_on cr1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xscr1p vcf1 sh1r_b cr1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xscs1n vcf1 sh1s_on cs1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xscs1p vcf1 sh1s_b cs1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xscr2n vcf2 sh2r_on cr2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xscr2p vcf2 sh2r_b cr2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xscs2n vcf2 sh2s_on cs2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xscs2p vcf2 sh2s_b cs2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* read switches
Xrcr1n cr1 st1_on BINR VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcr1p cr1 st1_b BINR VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrcs1n cs1 st1_on BINS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcs1p cs1 st1_b BINS VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrcr2n cr2 st2_on BINR VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcr2p cr2 st2_b BINR VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrcs2n cs2 st2_on BINS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcs2p cs2 st2_b BINS VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* precharge switches
Xprn VREF pre_on BINR VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprp VREF pre_b BINR VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpsn VREF pre_on BINS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpsp VREF pre_b BINS VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* hold caps: four 0.5 pF units each, 2 fF/um^2 x (15.66 + 0.15)^2, own mismatch draws; top
* plate on the hold node
Xccr1_0 cr1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccr1_1 cr1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccr1_2 cr1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccr1_3 cr1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccs1_0 cs1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccs1_1 cs1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccs1_2 cs1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccs1_3 cs1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccr2_0 cr2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccr2_1 cr2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccr2_2 cr2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccr2_3 cr2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccs2_0 cs2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccs2_1 cs2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccs2_2 cs2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xccs2_3 cs2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends sample_bank
