* sample_bank: the four-capacitor ping-pong bank of clear-frame (integration-while-read CDS).
*
* Pair k (CRk reset sample, CSk signal sample) is written in one frame and read in the next, so each
* frame's signal sample is always read with the reset sample of its own reset (Huang Zhang-Cheng et
* al., "Low noise readout circuit for infrared focal plane array: in integration while read",
* Journal of Infrared and Millimeter Waves, 2011, section 2, Table 1).
*   SHkR / SHkS high: CRk / CSk track VC; the falling edge samples.
*   STk high: CRk onto BINR and CSk onto BINS (charge sharing with the followers' inputs).
*   PRE high: BINR and BINS held at VREF; never high together with ST1 or ST2 (the sequencer's rule).
*   PD high: every switch off whatever the control inputs do.
* Control inputs arrive at the sequencer's rail (vdig); each one meets a NAND2 (with PD's inverse) on
* VDD and an inverter, so every switch gate swings rail to rail on VDD.
* Switches: lvt transmission gates (design review R1: a regular gate has a dead band near 1.0 V at
* ss_cold, 1.71 V). NMOS 0.84/0.15, PMOS 1.68/0.35: Ron <= 13 kOhm from 0.2 to 1.4 V at ss, -40 C,
* 1.71 V (18.7 kOhm at 0.9 V with half the width: too near the 20 kOhm target); tracking tau 2 pF x
* 13 kOhm = 26 ns; the gate charge is about 3 fF a device, under 1 mV on 2 pF before the TG's
* opposite charges cancel.
* Drawn: layout/sample_bank.tcl (kit generators, common-centroid hold array in a dummy ring); the
* wiring is simulated from the extracted layout, so no wire loads are estimated here.
* Hold caps: each 2 pF = four 0.5 pF kit MIM units (w = l = 15.66 um: 2 fF/um^2 x (15.66 + 0.15)^2),
* separate instances so that each unit draws its own mismatch; the layout places the sixteen units
* in a common-centroid array. Top plate (c0) on the hold node, bottom plate on VSS.
*
.subckt sample_bank VC VREF SH1R SH1S SH2R SH2S ST1 ST2 PRE BINR BINS PD VDD VSS

* PD's inverse enables every control gate. Minimum inverter: it drives seven NAND inputs (~10 fF).
Xpdin pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdip pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Control decoding: NAND2(ctl, pdb) gives the PMOS gate (low = on), an inverter the NMOS gate.
* NAND 0.84/0.15 devices and a 0.42/0.84 inverter drive a TG's gates (about 4 fF) in well under 1 ns.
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

* Tracking filter: a kit poly resistor between VC and the sample switches. With the 2 pF hold cap
* that tracks while integrating it makes a 1.6 MHz pole, which cuts the CTIA's wideband output
* noise at the hold cap (the CTIA's share of the read noise fell from 272 to 234 uV: noise bench, tt,
* schematic, one signoff sim run each way). The
* constant ramp lags by slope x RC, 8 mV/us x 0.1 us = 0.8 mV at full scale: a gain term, not a
* nonlinearity. The reset sample, 3 us after RST falls with 4 pF tracking (tau 0.19 us), is
* settled to e^-15. res_high_po at 0.69 um, a width the kit's generator draws (it draws 0.35, 0.69,
* 1.41, 2.85 and 5.73 um only), l = 103 um: 49.1 kOhm at tt like the former 1 x 150 um (ngspice op,
* tt, one run each), so its noise (4kTR) and the filter's pole are unchanged; one resistor, so no
* matching rides on its width, and the narrower body has half the area and substrate capacitance.
XRtrk VC vcf VSS sky130_fd_pr__res_high_po w=0.69 l=103
* Pair isolation (design review R12): each pair's two sample switches hang on a node of their own,
* vcf1 or vcf2, which a transmission gate joins to vcf while that pair is written (SHkS high, cycles
* 0 to 1900, and the wake-up state) and a weak NMOS holds at VREF otherwise. A held pair's switches
* then see VREF on their far side, whatever VC does: with VC near its limit in an overload (VDD - 0.35
* V) a switch with vcf on one side leaks about 0.1 nA at ff_hot and more at VC's limit, and a pair
* is held 50 us into the next frame before its read. The isolation gate is the sample gate's size
* and shares SHkS's decoded gates; it adds about 12 kOhm to the 49 kOhm tracking filter. The shunt,
* nfet 0.42/8 (about 70 kOhm on), takes over as the gate opens; at that length the overlap of the
* two moves a hold cap by microvolts, and it holds vcfk within 0.1 mV of VREF against nA of leakage.
Xpi1n vcf sh1s_on vcf1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpi1p vcf sh1s_b vcf1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpi1s vcf1 sh1s_b VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi2n vcf sh2s_on vcf2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpi2p vcf sh2s_b vcf2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpi2s vcf2 sh2s_b VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sample switches: the pair's isolated node onto each hold cap.
Xscr1n vcf1 sh1r_on cr1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xscr1p vcf1 sh1r_b cr1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xscs1n vcf1 sh1s_on cs1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xscs1p vcf1 sh1s_b cs1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xscr2n vcf2 sh2r_on cr2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xscr2p vcf2 sh2r_b cr2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xscs2n vcf2 sh2s_on cs2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xscs2p vcf2 sh2s_b cs2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Read switches: pair 1 or pair 2 onto the follower inputs.
Xrcr1n cr1 st1_on BINR VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcr1p cr1 st1_b BINR VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrcs1n cs1 st1_on BINS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcs1p cs1 st1_b BINS VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrcr2n cr2 st2_on BINR VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcr2p cr2 st2_b BINR VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrcs2n cs2 st2_on BINS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcs2p cs2 st2_b BINS VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Precharge switches: both follower inputs to VREF between reads.
Xprn VREF pre_on BINR VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprp VREF pre_b BINR VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpsn VREF pre_on BINS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpsp VREF pre_b BINS VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Hold caps: four 0.5 pF units each, separate instances (own mismatch draws).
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
