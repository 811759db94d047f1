pdown: mean VDD current in power-down, 20 to 25 us after PD rises, from a transient
.param ten=1.01u
.param toff=8.01u
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref 0
.save v(pd) i(vdd)
.tran 20n {toff+26u} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pdown.dat v(pd) i(vdd)
rusage all
.endc
.end
