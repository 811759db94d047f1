frames: dark frame, 1.2 nA frame, dark frame, each read in the next frame
* The main function at typical: fullscale_v = reading of the 1.2 nA frame less the mean of the two
* dark readings. Also first_frame_mv: the first frame after wake-up against frame 3 (both dark).
* Frame n starts about ten + 5 us + (n - 1) x 100 us; the photocurrent steps 0.5 us into a frame,
* while RST is high. The log ends with ngspice's rusage: iteration and time-point counts, by which
* runs are compared (extracted against schematic) instead of by seconds on a shared machine.
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref pwl(0 0 {f1+100.5u} 0 {f1+100.7u} 1.2n {f1+200.5u} 1.2n {f1+200.7u} 0)
.save v(outr) v(outs) v(st1) v(st2)
.tran 20n {f1+352u}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata frames.dat v(outr) v(outs) v(st1) v(st2)
rusage all
.endc
.end
