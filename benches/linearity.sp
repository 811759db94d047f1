linearity: eight frames, 0.15 to 1.2 nA in equal steps, one frame each
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref pwl(0 0 {f1-2u} 0 {f1-1.8u} 0.15n
+ {f1+100.5u} 0.15n {f1+100.7u} 0.30n {f1+200.5u} 0.30n {f1+200.7u} 0.45n
+ {f1+300.5u} 0.45n {f1+300.7u} 0.60n {f1+400.5u} 0.60n {f1+400.7u} 0.75n
+ {f1+500.5u} 0.75n {f1+500.7u} 0.90n {f1+600.5u} 0.90n {f1+600.7u} 1.05n
+ {f1+700.5u} 1.05n {f1+700.7u} 1.20n)
.save v(outr) v(outs) v(st1) v(st2)
.tran 20n {f1+852u} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata linearity.dat v(outr) v(outs) v(st1) v(st2)
rusage all
.endc
.end
