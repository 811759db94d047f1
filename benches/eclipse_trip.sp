eclipse_trip: anti-eclipse guard threshold and delay
vdd vdd 0 {vdd}
* bench reference
vbench vbench 0 1.8
iref nref 0 10u
xpref nref nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias ibias pd vref biasc biasb vdd 0 bias
* ctia's biasc load, its mirror unit; followers' biasb diode
xbc biasc biasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbb biasb biasb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.75 l=1 ad=5.438 as=5.438 pd=38.08 ps=38.08
xdut vc vref rst sh1r sh2r sh1rg sh2rg biasc pd vdd 0 eclipse
* bank gate loads, a nand input each
cg1 sh1rg 0 5f
cg2 sh2rg 0 5f
* vc: slow ramp, then a 1 V step
evc vcs vref lvl 0 1
vlvl lvl 0 pwl(0 0 4u 0 24u 0.2 29u 0.2 29.2u 0 34u 0 34.1u 1)
rvc vcs vc 1k
* controls
vpd pd_s 0 0
rpd pd_s pd 1k
vrst rst_s 0 pwl(0 {vdig} 2u {vdig} 2.0002u 0 30u 0 30.0002u {vdig} 33u {vdig} 33.0002u 0)
rrst rst_s rst 1k
vsh sh_s 0 {vdig}
rsh1 sh_s sh1r 1k
rsh2 sh_s sh2r 1k
.control
set num_threads=1
save v(vc) v(vref) v(sh1rg) v(sh2rg) v(vdd)
tran 2n 36u 0 2n
let dv = v(vc) - v(vref)
let half = v(vdd)[0]/2
let tfall = -1
let tfast = -1
let tcross = -1
meas tran tfall when v(sh1rg)=$&half fall=1
meas tran tcross when dv=0.1 rise=2
meas tran tfast when v(sh2rg)=$&half fall=2
if tfall > 0
  meas tran vtrip find dv at=tfall
  let trip_mv = 1000*vtrip
  echo "trip_mv = $&trip_mv"
else
  echo "eclipse_trip: SH1RG never fell on the slow ramp"
end
meas tran shback find v(sh1rg) at=31u
echo "sh_back_v = $&shback"
if tfast > 0
  if tcross > 0
    let delay_ns = 1e9*(tfast - tcross)
    echo "delay_ns = $&delay_ns"
  end
else
  echo "eclipse_trip: SH2RG never fell after the fast step"
end
rusage all
.endc
.end
