wake: the real sequence from power-down; PD falls at t0, wake-up state, frame 1; watched to 30 us
* The channel sits in power-down for 5 us first, so no block starts from a biased operating point.
* wake_us: until OUTR, OUTS and OUTS - OUTR each stay within 1 mV of their values at t0 + 30 us.
* vc_wake_mv: VC 5 us after t0 against VC at the end of frame 1's reset (the settled reset level).
.param ten=5.01u
.param toff=1
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref 0
.save v(outr) v(outs) v(pd) v(rst) v(xdut.vc)
.tran 20n {ten+30.5u}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat v(outr) v(outs) v(pd) v(rst) v(xdut.vc)
.endc
.end
