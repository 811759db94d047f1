bufdc: buffer_pair follower transfer, VREF to VREF + 0.72 V
vdd vdd 0 {vdd}
* bench reference
vbench vbench 0 1.8
iref nref 0 10u
xpref nref nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias ibias pd vref biasc biasb vdd 0 bias
* ctia's diode biasc load, its w/l
xbc biasc biasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpdsrc pdsrc 0 0
rpd pdsrc pd 1k
* slow ramp on vref, 5k as a read switch
vsw vin vref pwl(0 0 20u 0 164u 0.72)
rsr vin inr 5k
rss vin ins 5k
xdut inr ins outr outs outr outs biasb pd vdd 0 buffer_pair
* column lines
clr outr 0 3p
cls outs 0 3p
.control
set num_threads=1
save v(inr) v(outr) v(ins) v(outs)
tran 0.2u 164u 20u 0.2u
set wr_singlescale
set wr_vecnames
wrdata bufdc.dat v(inr) v(outr) v(ins) v(outs)
let offr = (v(outr)[0] - v(inr)[0])*1000
let offs = (v(outs)[0] - v(ins)[0])*1000
echo "offset_r_mv = $&offr"
echo "offset_s_mv = $&offs"
rusage all
.endc
.end
