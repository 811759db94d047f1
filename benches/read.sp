read: one 1.2 nA frame read through ST into the two 3 pF column lines
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref pwl(0 0 {f1-2u} 0 {f1-1.8u} 1.2n)
.save v(outr) v(outs) v(st1) v(st2)
.tran 20n {f1+152u} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata read.dat v(outr) v(outs) v(st1) v(st2)
rusage all
.endc
.end
