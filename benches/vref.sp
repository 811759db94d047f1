vref: VREF's settled value and its wake time after a power-down, the bias block alone
.param tpu=1u
.param tpd=11u
.param tend=31u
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
* running, then 10 us of power-down, PD falling at tpd
vpd pd_s 0 pwl(0 0 {tpu} 0 {tpu+0.2n} {vdig} {tpd} {vdig} {tpd+0.2n} 0)
rpd pd_s pd 1k
.csparam tpd={tpd}
.csparam tend={tend}
.save v(vref) v(pd)
.tran 10n {tend} 0 20n
.control
set num_threads=1
run
* sentinels
let vref_end = -1
let tlast = -1
meas tran vref_end find v(vref) at=$&tend
if vref_end < 0
  echo "vref: no settled VREF"
  let vref_v = -1
  let vref_wake_us = 999
else
  let vref_v = vref_end
  let err = abs(v(vref) - vref_v)
  meas tran tlast when err=1m cross=last
  if tlast > tpd
    let vref_wake_us = 1e6*(tlast - tpd)
  else
    echo "vref: VREF never left the 1 mV band after PD fell"
    let vref_wake_us = 999
  end
end
echo "vref_v = $&vref_v"
echo "vref_wake_us = $&vref_wake_us"
rusage all
.endc
.end
