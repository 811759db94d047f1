readgain: the read gain of each hold cap at four levels, read through ST1 and ST2 (design review R2)
.param half=6.3u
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
* held levels, a Latin square
elevel vcx 0 vref 0 1
vlvl vcs vcx pwl(0 0.18 {4.05u} 0.18 {4.25u} 0.72
+ {1*half} 0.72 {1*half+0.2u} 0.54 {1*half+4.05u} 0.54 {1*half+4.25u} 0.36
+ {2*half} 0.36 {2*half+0.2u} 0.72 {2*half+4.05u} 0.72 {2*half+4.25u} 0.54
+ {3*half} 0.54 {3*half+0.2u} 0.36 {3*half+4.05u} 0.36 {3*half+4.25u} 0.18
+ {4*half} 0.18 {4*half+0.2u} 0.54 {4*half+4.05u} 0.54 {4*half+4.25u} 0.36
+ {5*half} 0.36 {5*half+0.2u} 0.18 {5*half+4.05u} 0.18 {5*half+4.25u} 0.72
+ {6*half} 0.72 {6*half+0.2u} 0.36 {6*half+4.05u} 0.36 {6*half+4.25u} 0.18
+ {7*half} 0.18 {7*half+0.2u} 0.72 {7*half+4.05u} 0.72 {7*half+4.25u} 0.54)
rvc vcs vc 1k
* one pair written, one read
vpd pd_s 0 0
rpd pd_s pd 1k
* pair 1 tracks from the op
vsh1r sh1r_s 0 pulse(0 {vdig} -0.05u 0.2n 0.2n 4.05u {2*half} 4)
rsh1r sh1r_s sh1r 1k
vsh1s sh1s_s 0 pulse(0 {vdig} -0.05u 0.2n 0.2n 6.25u {2*half} 4)
rsh1s sh1s_s sh1s 1k
vsh2r sh2r_s 0 pulse(0 {vdig} {half-0.05u} 0.2n 0.2n 4.05u {2*half} 4)
rsh2r sh2r_s sh2r 1k
vsh2s sh2s_s 0 pulse(0 {vdig} {half-0.05u} 0.2n 0.2n 6.25u {2*half} 4)
rsh2s sh2s_s sh2s 1k
vpre pre_s 0 pulse({vdig} 0 {half+1u} 0.2n 0.2n 1u {half} 8)
rpre pre_s pre 1k
vst1 st1_s 0 pulse(0 {vdig} {half+1.05u} 0.2n 0.2n 0.9u {2*half} 4)
rst1 st1_s st1 1k
vst2 st2_s 0 pulse(0 {vdig} {2*half+1.05u} 0.2n 0.2n 0.9u {2*half} 4)
rst2 st2_s st2 1k
.save v(vc) v(vref) v(binr) v(bins) v(sh1r) v(sh1s) v(sh2r) v(sh2s) v(st1) v(st2)
.tran 10n {8*half+2.2u}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata readgain.dat v(vc) v(vref) v(binr) v(bins) v(sh1r) v(sh1s) v(sh2r) v(sh2s) v(st1) v(st2)
rusage all
.endc
.end
