frames: dark frame, 1.2 nA frame, dark frame, each read in the next frame
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref pwl(0 0 {f1+100.5u} 0 {f1+100.7u} 1.2n {f1+200.5u} 1.2n {f1+200.7u} 0)
.save v(outr) v(outs) v(st1) v(st2) v(rst) i(vdd)
.tran 20n {f1+352u} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata frames.dat v(outr) v(outs) v(st1) v(st2) v(rst) i(vdd)
rusage all
.endc
.end
