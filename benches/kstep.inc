* 3 fC off IN at cycle 44 of frames 3, 4, 9 and 10: the reset level steps +20 mV on Cint
.param k3={f1+200u+2.2u}
.param k4={f1+300u+2.2u}
.param k9={f1+800u+2.2u}
.param k10={f1+900u+2.2u}
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref pwl(0 0 {f1-2u} 0 {f1-1.8u} {iph1} {f1+600.5u} {iph1} {f1+600.7u} {iph2})
ikick in vref pwl(0 0 {k3} 0 {k3+0.1u} 3n {k3+1u} 3n {k3+1.1u} 0 {k4} 0 {k4+0.1u} 3n {k4+1u} 3n {k4+1.1u} 0
+ {k9} 0 {k9+0.1u} 3n {k9+1u} 3n {k9+1.1u} 0 {k10} 0 {k10+0.1u} 3n {k10+1u} 3n {k10+1.1u} 0)
.save v(outr) v(outs) v(st1) v(st2)
.tran 20n {tstop} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata kstep.dat v(outr) v(outs) v(st1) v(st2)
rusage all
.endc
