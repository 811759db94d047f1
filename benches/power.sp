power: mean VDD power over one whole frame with one read (frame 2, which reads frame 1)
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref pwl(0 0 {f1-2u} 0 {f1-1.8u} 0.6n)
.save v(rst) i(vdd)
.tran 20n {f1+201u}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata power.dat v(rst) i(vdd)
.endc
.end
