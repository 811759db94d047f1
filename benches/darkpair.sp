darkpair: a dark frame on pair 1 (SH1), then a dark frame on pair 2 (SH2), both read
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref 0
.save v(outr) v(outs) v(st1) v(st2)
.tran 20n {f1+252u} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata darkpair.dat v(outr) v(outs) v(st1) v(st2)
rusage all
.endc
.end
