reset_inj: reset level offset from the reset switch's charge as RST falls
VDD vdd 0 {vdd}
VREF vref 0 0.28

* the switch across Cint; its IN current measured
XRS ins vc rst vdd 0 reset_switch
VMIN ins in 0
XCINT in vc sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* detector
CDET in vref 0.3p
RDET in vref 1G
* VC: the CTIA's output seen from the switch, about 1/gm6 of its second stage (0.45 mS at
* 30 uA): above the loop's 3.5 MHz crossover Cc holds XMN6 as a diode, and RST's edges are
* far above it
RVC vref vc 2.2k

* RST from the sequencer's rail through a cell's output
VRST rsts 0 PWL(0 {vdig} 100n {vdig} 100.2n 0)
RRST rsts rst 1k

.control
set num_threads=1
option reltol=1e-5
save i(vmin) v(in) v(vc)
tran 10p 400n 0 50p
* sentinel: a failed measure fails the row
let q_in = 1
meas tran q_in integ i(vmin) from=90n to=400n
let cint = @c.xcint.c1[capacitance]
* the loop keeps IN at VREF and moves the charge onto Cint: VC moves by -Q/Cint
let q_fc = 1e15*q_in
let offset_mv = -1000*q_in/cint
echo "q_fc = $&q_fc"
echo "offset_mv = $&offset_mv"
.endc
.end
