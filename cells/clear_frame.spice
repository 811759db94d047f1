* clear_frame: the readout channel's top level (the hard macro's pins). It only wires the five
* blocks and the anti-eclipse guard (eclipse: it gates the bank's reset-sample lines SH1R, SH2R);
* each block is its own file in cells/, listed as a leaf cell in signoff/clear_frame.toml.
* The feedback wires of the CTIA (IN to its OTA's inverting input) and of each follower (OUTR to FBR,
* OUTS to FBS) run here, at the top, so that loop benches break them at the blocks' ports.
* Benches .include this file; the blocks' netlists come from signoff (schematic or extracted).
*
*   IN    detector node, CTIA virtual ground at VREF; photocurrent flows out of IN
*   VREF  CTIA reference and detector common (output of the bias block)
*   IBIAS 10 uA reference current sourced into the pin by the bench
*   PD    power-down, high = off; RST, SH1R, SH1S, SH2R, SH2S, ST1, ST2, PRE from the sequencer
*   OUTR, OUTS  reset and signal column lines (3 pF each, outside); CDS output = OUTS - OUTR
.subckt clear_frame VDD VSS IN VREF IBIAS PD RST SH1R SH1S SH2R SH2S ST1 ST2 PRE OUTR OUTS
xbias IBIAS PD VREF BIASC BIASB VDD VSS bias
xctia IN IN VREF VC BIASC PD VDD VSS ctia
xrst IN VC RST VDD VSS reset_switch
xecl VC VREF RST SH1R SH2R SH1RG SH2RG BIASC PD VDD VSS eclipse
xbank VC VREF SH1RG SH1S SH2RG SH2S ST1 ST2 PRE BINR BINS PD VDD VSS sample_bank
xbuf BINR BINS OUTR OUTS OUTR OUTS BIASB PD VDD VSS buffer_pair
* Estimated wire loads between the blocks (schematic only): VC runs from the CTIA to the bank
* (about 30 fF with the reset switch's branch); IN, the virtual ground, about 10 fF; VREF about
* 40 fF across the macro (the bias block's 20 pF bypass dominates); each bias line about 20 fF.
Cwvc VC VSS 30f
Cwin IN VSS 10f
Cwvref VREF VSS 40f
Cwbc BIASC VSS 20f
Cwbb BIASB VSS 20f
.ends clear_frame
