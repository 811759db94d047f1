bufdc: transfer of both buffer_pair followers, VREF to VREF + 0.72 V, at least 720 points
* Both inputs are ramped together from a source riding on the bias block's VREF (vsw, 0 to 0.72 V
* in 144 us, 5 mV/us: slow beside the followers' 10 MHz, so each point is a settled transfer point
* up to a constant lag of about 0.1 mV, which the line fit and the step error both remove), through
* 5 kOhm (the read switch's order of resistance). A transient, not a DC sweep: with the bias
* block's high-impedance VREF filter ngspice needed gmin stepping at every DC point. The bias block takes the bench reference
* (10 uA from a kit PMOS mirror on the bench's rail) and sinks BIASB; PD low through 1 kOhm; each
* output on its 3 pF line. Points every 0.2 us at most (1 mV): fine enough to see a local slope
* change over a few tens of mV (second review, case 2). The ramp starts after 20 us at VREF.
* wrdata bufdc.dat: one sweep column, then v(inr) v(outr) v(ins) v(outs), with a header of names
* (wr_singlescale, wr_vecnames: the form benches/measure.py reads); post.py prints track_mv for each
* follower and kstep_pred_mv / kstep_pred_at_v.
* offset_r_mv, offset_s_mv: output minus input at VREF.
vdd vdd 0 {vdd}
vbench vbench 0 1.8
iref nref 0 10u
xpref nref nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias ibias pd vref biasc biasb vdd 0 bias
* the CTIA's diode-connected BIASC load, as in the channel (a kit PMOS, W/L of the CTIA's)
xbc biasc biasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpdsrc pdsrc 0 0
rpd pdsrc pd 1k
vsw vin vref pwl(0 0 20u 0 164u 0.72)
rsr vin inr 5k
rss vin ins 5k
xdut inr ins outr outs outr outs biasb pd vdd 0 buffer_pair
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
.endc
.end
