buffer_loop: buffer_pair follower loop gain (Tian)
.param vref=0.30
.param lev=0
* supplies and control
vdd vdd 0 {vdd}
vbr rail 0 {vdd}
vpdsrc pdsrc 0 0
rpd pdsrc pd 1k
* biasb mirror, 10 uA
ibr rail nbd 10u
xmbd nbd nbd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbo biasb nbd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdut inr ins fbr fbs outr outs biasb pd vdd 0 buffer_pair
* loop probes, out to fb
vzr fbr outr dc 0 ac 0
izr 0 fbr dc 0 ac 0
vzs fbs outs dc 0 ac 0
izs 0 fbs dc 0 ac 0
* hold caps and sources
vinr vinr 0 {vref+lev}
vins vins 0 {vref+lev}
rsr vinr inr 5k
rss vins ins 5k
chr inr 0 2p
chs ins 0 2p
* column lines
clr outr 0 3p
cls outs 0 3p
.control
set num_threads=1
let nfail = 0
foreach lv 0 0.36 0.72
  alterparam lev=$lv
  reset
  foreach f r s
    * run 1: series voltage injection
    alter vz$f acmag=1
    alter iz$f acmag=0
    ac dec 40 1k 1g
    let tv = -v(out$f)/v(fb$f)
    set p1 = $curplot
    * run 2: shunt current injection
    alter vz$f acmag=0
    alter iz$f acmag=1
    ac dec 40 1k 1g
    let iy = i(vz$f)
    let ti = -iy/(1 - iy)
    let tvv = {$p1}.tv
    let tt = (tvv*ti - 1)/(tvv + ti + 2)
    let tmag = mag(tt)
    let tph = 180/pi*cph(tt)
    let fu = 0
    let phu = 0
    meas ac fu when tmag=1 fall=1
    meas ac phu find tph when tmag=1 fall=1
    let pm = 180 + phu
    let a0 = db(tmag[0])
    if (fu > 0)
      echo "pm_deg = $&pm"
    else
      echo "follower $f at lev $lv: no unity-gain crossing found"
      echo "pm_deg = 0"
      let nfail = nfail + 1
    end
    let fum = fu/1e6
    echo "  follower $f lev $lv: ugf_mhz $&fum dc_gain_db $&a0"
    alter iz$f acmag=0
  end
end
echo "nfail = $&nfail"
.endc
.end
