wake: the real sequence from power-down; PD falls at t0, wake-up state, frame 1; watched to 30 us
.param ten=5.01u
.param toff=1
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref 0
.save v(outr) v(outs) v(pd) v(rst) v(xdut.vc)
.tran 20n {ten+30.5u} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat v(outr) v(outs) v(pd) v(rst) v(xdut.vc)
rusage all
.endc
.end
