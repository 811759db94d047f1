headroom: where each input pair and switch conducts
vdd vdd 0 {vdd}
vbench vbench 0 1.8
* bias mirrors: 10 uA biasb, half size for 5 uA biasc
ib1 vbench nb1 10u
xnb1 nb1 nb1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbo biasb nb1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbc biasc nb1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
* follower s swept, r held
vr inr 0 0.3
vfs ins 0 0.3
xbuf inr ins outr outs outr outs biasb pd vdd 0 buffer_pair
cr outr 0 3p
cs outs 0 3p
* ctia in reset
vcm cm 0 0.3
xctia in in cm vc biasc pd vdd 0 ctia
xrst in vc rsthi vdd 0 reset_switch
vrsthi rsthi 0 {vdd}
* precharge switch, 1 uA load
vpre prehi 0 {vdd}
vsw swin 0 0.3
xbank vc2 swin 0 0 0 0 0 0 prehi binr2 bins2 pd vdd 0 sample_bank
vc2 vc2 0 0.3
iload bins2 0 1u
rbr2 binr2 0 1g
.control
set num_threads=1
set width=200
save all @m.xbuf.xs.xp1a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xs.xp1b.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xs.xp2a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xs.xp2b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbuf.xs.xn1a.msky130_fd_pr__nfet_03v3_nvt[id] @m.xbuf.xs.xn1b.msky130_fd_pr__nfet_03v3_nvt[id] @m.xbuf.xs.xn2a.msky130_fd_pr__nfet_03v3_nvt[id] @m.xbuf.xs.xn2b.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xctia.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xctia.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
dc vfs 0 1.4 0.05
let ip = @m.xbuf.xs.xp1a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xs.xp1b.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xs.xp2a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbuf.xs.xp2b.msky130_fd_pr__pfet_01v8_lvt[id]
let in = @m.xbuf.xs.xn1a.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xbuf.xs.xn1b.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xbuf.xs.xn2a.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xbuf.xs.xn2b.msky130_fd_pr__nfet_03v3_nvt[id]
let err_mv = 1000 * (v(outs) - v(ins))
print v(ins) ip in err_mv
dc vcm 0 1.2 0.05
let ipair = @m.xctia.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xctia.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
let vcerr_mv = 1000 * (v(vc) - v(cm))
print v(cm) ipair vcerr_mv
dc vsw 0 1.5 0.05
let ron_kohm = (v(swin) - v(bins2)) / 1e-6 / 1000
print v(swin) ron_kohm
.endc
.end
