ctia_loop: CTIA loop gain in its three feedback states (Tian)
* one vdd per copy
VDD1 vdd1 0 {vdd}
VDD2 vdd2 0 {vdd}
VDD3 vdd3 0 {vdd}
VDD4 vdd4 0 {vdd}
* vref filter, one per copy
VREFS vrefs 0 0.3
RREF1 vrefs vref1 19k
CREF1 vref1 0 20p
RREF2 vrefs vref2 19k
CREF2 vref2 0 20p
RREF3 vrefs vref3 19k
CREF3 vref3 0 20p
RREF4 vrefs vref4 19k
CREF4 vref4 0 20p
* bench rail
VBR vbr 0 {vdd}

* biasc mirror, 5 uA each
IBC vbr nbg 5u
XNBD nbg nbg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB1 bc1 nbg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB2 bc2 nbg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB3 bc3 nbg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB4 bc4 nbg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls
VPD pds 0 0
RPD1 pds pd1 1k
RPD2 pds pd2 1k
RPD3 pds pd3 1k
RPD4 pds pd4 1k
VRSTH rsth 0 {vdig}
RRST1 rsth rst1 1k
RRST2 rsth rst2 1k
RRST4 rsth rst4 1k
VRSTL rstl 0 0
RRST3 rstl rst3 1k

* state 1: reset, 4 pF
XCTIA1 in1 ing1 vref1 vc1 bc1 pd1 vdd1 0 ctia
VI1 ing1 in1 DC 0 AC 1
II1 0 ing1 DC 0 AC 0
XRS1 in1 vc1 rst1 vdd1 0 reset_switch
CDET1 in1 vref1 0.3p
RDET1 in1 vref1 1G
RH1A vc1 h1a 1k
CH1A h1a 0 2p
RH1B vc1 h1b 1k
CH1B h1b 0 2p

* state 2: wake-up, 8 pF
XCTIA2 in2 ing2 vref2 vc2 bc2 pd2 vdd2 0 ctia
VI2 ing2 in2 DC 0 AC 1
II2 0 ing2 DC 0 AC 0
XRS2 in2 vc2 rst2 vdd2 0 reset_switch
CDET2 in2 vref2 0.3p
RDET2 in2 vref2 1G
RH2A vc2 h2a 1k
CH2A h2a 0 2p
RH2B vc2 h2b 1k
CH2B h2b 0 2p
RH2C vc2 h2c 1k
CH2C h2c 0 2p
RH2D vc2 h2d 1k
CH2D h2d 0 2p

* state 3: integrating, 2 pF
XCTIA3 in3 ing3 vref3 vc3 bc3 pd3 vdd3 0 ctia
VI3 ing3 in3 DC 0 AC 1
II3 0 ing3 DC 0 AC 0
XRS3 in3 vc3 rst3 vdd3 0 reset_switch
* dc path across cint
RDC3 in3 vc3 10G
CDET3 in3 vref3 0.3p
RDET3 in3 vref3 1G
RH3A vc3 h3a 1k
CH3A h3a 0 2p

* closed in reset: reset level
XCTIA4 in4 in4 vref4 vc4 bc4 pd4 vdd4 0 ctia
XRS4 in4 vc4 rst4 vdd4 0 reset_switch
CDET4 in4 vref4 0.3p
RDET4 in4 vref4 1G
RH4A vc4 h4a 1k
CH4A h4a 0 2p
RH4B vc4 h4b 1k
CH4B h4b 0 2p

.control
set num_threads=1
save v(vref3) v(vref4) v(vc3) i(vdd3) v(vc4)
op
let vc_op_mv = 1000*(v(vc3) - v(vref3))
let vos_mv = 1000*(v(vc4) - v(vref4))
echo "vos_mv = $&vos_mv"
let idd_ua = -1e6*i(vdd3)
echo "vc_op_mv = $&vc_op_mv"
echo "idd_ua = $&idd_ua"

save v(ing1) v(in1) i(vi1) v(ing2) v(in2) i(vi2) v(ing3) v(in3) i(vi3)
* run 1: series voltage injection
ac dec 40 1 1e9
* run 2: shunt current injection
alter @vi1[acmag]=0
alter @vi2[acmag]=0
alter @vi3[acmag]=0
alter @ii1[acmag]=1
alter @ii2[acmag]=1
alter @ii3[acmag]=1
ac dec 40 1 1e9

* loop gain
let tv1 = -ac1.v(in1)/ac1.v(ing1)
let tv2 = -ac1.v(in2)/ac1.v(ing2)
let tv3 = -ac1.v(in3)/ac1.v(ing3)
let ti1 = ac2.vi1#branch/(1 - ac2.vi1#branch)
let ti2 = ac2.vi2#branch/(1 - ac2.vi2#branch)
let ti3 = ac2.vi3#branch/(1 - ac2.vi3#branch)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let t3ph = 180/pi*cph(t3)

* sentinels
let fu1 = -1
let fu2 = -1
let fu3 = -1
let ph1 = -999
let ph2 = -999
let ph3 = -999
meas ac fu1 when t1db=0 fall=1
meas ac fu2 when t2db=0 fall=1
meas ac fu3 when t3db=0 fall=1
if fu1 > 0
  meas ac ph1 find t1ph at=fu1
end
if fu2 > 0
  meas ac ph2 find t2ph at=fu2
end
if fu3 > 0
  meas ac ph3 find t3ph at=fu3
end
let t0_db = t1db[0]
let gbw_mhz = fu1/1e6
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm3 = 180 + ph3
let int_bw_mhz = fu3/1e6
* state 3 off vref
if abs(op1.vc_op_mv) > 50
  echo "vc_op_mv out of range: state 3 voided"
  let pm3 = -999
  let int_bw_mhz = -1
end
echo "t0_db = $&t0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
echo "pm_deg = $&pm3"
echo "int_bw_mhz = $&int_bw_mhz"
.endc
.end
