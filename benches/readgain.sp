readgain: the read path's gain, sample bank and followers, at five held levels (design review R2)
* A source stands in for the CTIA on VC (through 1 kOhm). For each level L = 0, 0.18, 0.36, 0.54 and
* 0.72 V above VREF: CS1 tracks VC (VREF + L) and samples it, PRE falls, ST1 shares CS1 with the
* follower input BINS, and g = (BINS - VREF) / (VC - VREF) at the end of the read. Figures (post):
* g_min, g_span_pct (spread of g over the levels, % of its largest) and cin_ff (the largest input
* capacitance that g implies with the 2 pF hold cap).
.param cyc=4u
xbias ibias pd vref biasc biasb vdd 0 bias
xbank vc vref sh1r sh1s sh2r sh2s st1 st2 pre binr bins pd vdd 0 sample_bank
xbuf binr bins outr outs outr outs biasb pd vdd 0 buffer_pair
vdd vdd 0 {vdd}
vbench vbench 0 1.8
iref nref 0 10u
xpref nref nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cline_r outr 0 3p
cline_s outs 0 3p
* VC = VREF + L(t): the level steps at the start of each cycle, with 0.2 us edges.
elevel vcs vref lvl 0 1
vlvl lvl 0 pwl(0 0 {1*cyc} 0 {1*cyc+0.2u} 0.18 {2*cyc} 0.18 {2*cyc+0.2u} 0.36
+ {3*cyc} 0.36 {3*cyc+0.2u} 0.54 {4*cyc} 0.54 {4*cyc+0.2u} 0.72)
rvc vcs vc 1k
* Controls at vdig through 1 kOhm, 0.2 ns edges: SH1S tracks for 2 us of each cycle; PRE falls
* 2.5 us into it for 1 us; ST1 is high inside that, from 2.55 to 3.45 us.
vpd pd_s 0 0
rpd pd_s pd 1k
vsh1r sh1r_s 0 0
rsh1r sh1r_s sh1r 1k
vsh2r sh2r_s 0 0
rsh2r sh2r_s sh2r 1k
vsh2s sh2s_s 0 0
rsh2s sh2s_s sh2s 1k
vst2 st2_s 0 0
rst2 st2_s st2 1k
vsh1s sh1s_s 0 pulse(0 {vdig} 0.2u 0.2n 0.2n 1.8u {cyc})
rsh1s sh1s_s sh1s 1k
vpre pre_s 0 pulse({vdig} 0 2.5u 0.2n 0.2n 1u {cyc})
rpre pre_s pre 1k
vst1 st1_s 0 pulse(0 {vdig} 2.55u 0.2n 0.2n 0.9u {cyc})
rst1 st1_s st1 1k
.save v(vc) v(vref) v(bins) v(st1) v(sh1s)
.tran 10n {5*cyc}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata readgain.dat v(vc) v(vref) v(bins) v(st1) v(sh1s)
.endc
.end
