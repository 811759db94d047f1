overload: frames far past full scale and the frames around them
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref pwl(0 0 {f1-2u} 0 {f1-1.8u} 0.6n
+ {f1+100.5u} 0.6n {f1+100.7u} 1.2n
+ {f1+200.5u} 1.2n {f1+200.7u} 0.6n
+ {f1+300.5u} 0.6n {f1+300.7u} 1200n
+ {f1+400.5u} 1200n {f1+400.7u} 0.6n
+ {f1+500.5u} 0.6n {f1+500.7u} 2.4n
+ {f1+600.5u} 2.4n {f1+600.7u} 5n
+ {f1+700.5u} 5n {f1+700.7u} 120n
+ {f1+800.5u} 120n {f1+800.7u} 0.6n)
.save v(outr) v(outs) v(st1) v(st2) v(in)
.tran 20n {f1+952u} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata overload.dat v(outr) v(outs) v(st1) v(st2) v(in)
rusage all
.endc
.end
