* kstep's body: reset-level step rejection, six equal frames, frames compared on the same pair.
* The including deck sets iph, the photocurrent of every frame (the signal level of the test).
* iph in every frame. In frames 3 and 4 only, 3 fC is taken from IN at cycle 44 (after RST falls
* at cycle 40, before the reset sample at cycle 100): the reset level steps +20 mV on the 0.15 pF
* Cint, and back in frames 5 and 6. Each frame is compared with the one two before it (same pair):
* shift_mv four times (up, up, down, down), and step_mv, the step as OUTR saw it.
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.param k3={f1+200u+2.2u}
.param k4={f1+300u+2.2u}
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref pwl(0 0 {f1-2u} 0 {f1-1.8u} {iph})
ikick in vref pwl(0 0 {k3} 0 {k3+0.1u} 3n {k3+1u} 3n {k3+1.1u} 0 {k4} 0 {k4+0.1u} 3n {k4+1u} 3n {k4+1.1u} 0)
.save v(outr) v(outs) v(st1) v(st2)
.tran 20n {f1+652u}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata kstep.dat v(outr) v(outs) v(st1) v(st2)
.endc
