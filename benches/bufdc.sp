bufdc: DC transfer of both buffer_pair followers, VREF to VREF + 0.72 V
* Both inputs are swept together from a source through 5 kOhm (the read switch's order of
* resistance); 73 points of 10 mV. The bias is a bench-side kit NMOS mirror sinking 10 uA from
* BIASB; PD low through 1 kOhm; each output loaded by its 3 pF line (no DC effect).
* wrdata bufdc.dat: one sweep column, then v(inr) v(outr) v(ins) v(outs), with a header of names
* (wr_singlescale, wr_vecnames: the form benches/measure.py reads).
* offset_r_mv, offset_s_mv: output minus input at VREF.
.param vref=0.30
vdd vdd 0 {vdd}
vbr rail 0 {vdd}
vpdsrc pdsrc 0 0
rpd pdsrc pd 1k
ibr rail nbd 10u
xmbd nbd nbd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbo biasb nbd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vin vin 0 {vref}
rsr vin inr 5k
rss vin ins 5k
xdut inr ins outr outs biasb pd vdd 0 buffer_pair
clr outr 0 3p
cls outs 0 3p
.control
set num_threads=1
save v(inr) v(outr) v(ins) v(outs)
dc vin 0.30 1.02 0.01
set wr_singlescale
set wr_vecnames
wrdata bufdc.dat v(inr) v(outr) v(ins) v(outs)
let offr = (v(outr)[0] - v(inr)[0])*1000
let offs = (v(outs)[0] - v(ins)[0])*1000
let npts = length(v(outs))
echo "offset_r_mv = $&offr"
echo "offset_s_mv = $&offs"
echo "bufdc points: $&npts"
.endc
.end
