.subckt clear_frame VDD VSS IN VREF IBIAS PD RST SH1R SH1S SH2R SH2S ST1 ST2 PRE OUTR OUTS
xbias IBIAS PD VREF BIASC BIASB VDD VSS bias
xctia IN IN VREF VC BIASC PD VDD VSS ctia
xrst IN VC RST VDD VSS reset_switch
xecl VC VREF RST SH1R SH2R SH1RG SH2RG BIASC PD VDD VSS eclipse
xbank VC VREF SH1RG SH1S SH2RG SH2S ST1 ST2 PRE BINR BINS PD VDD VSS sample_bank
xbuf BINR BINS OUTR OUTS OUTR OUTS BIASB PD VDD VSS buffer_pair
.ends clear_frame
