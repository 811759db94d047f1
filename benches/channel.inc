* The bench around the whole channel (every channel deck includes this after its own .params).
* The macro on its supplies, the bench reference, the detector model, the column lines and the
* sequencer, co-simulated in Icarus through d_cosim. The deck sets ten and toff (when the
* sequencer is enabled and disabled; a toff beyond the run keeps it on) and the photocurrent
* source Iph from IN to VREF.
xdut vdd 0 in vref ibias pd rst sh1r sh1s sh2r sh2s st1 st2 pre outr outs clear_frame
vdd vdd 0 {vdd}

* Bench reference: 10 uA from a kit PMOS mirror on the bench's own 1.8 V rail (source impedance of
* a real mirror: its output resistance and drain capacitance).
vbench vbench 0 1.8
iref nref 0 10u
xpref nref nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Detector (bench model of one InGaAs pixel): photocurrent out of IN, 0.3 pF, 1 GOhm shunt, and the
* photodiode's own junction, which conducts forward once IN falls below VREF (overload).
cdet in vref 0.3p
rdet in vref 1g
ddet vref in dphoto
.model dphoto d(is=1e-15 n=1.2 cjo=0)

* Column lines: 3 pF each.
cline_r outr 0 3p
cline_s outs 0 3p

* Sequencer: 20 MHz clock, enable and reset from the bench at vdig; its outputs reach the macro's
* pins through bridges at vdig with 0.2 ns edges and a 1 kOhm series resistor each (a cell's output).
vclkctl clkctl 0 1
aclk clkctl clk clock20
.model clock20 d_osc(cntl_array=[0 2] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
ven en_a 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdig} {toff} {vdig} {toff+0.2n} 0)
vrstn rstn_a 0 pwl(0 0 0.2u 0 {0.2u+0.2n} {vdig})
ain [en_a rstn_a] [en_d rstn_d] tolog
.model tolog adc_bridge(in_low={vdig/2} in_high={vdig/2})
aseq [en_d rstn_d clk] [d_pre d_st2 d_st1 d_sh2s d_sh2r d_sh1s d_sh1r d_rst d_pd] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
aout [d_pre d_st2 d_st1 d_sh2s d_sh2r d_sh1s d_sh1r d_rst d_pd] [b_pre b_st2 b_st1 b_sh2s b_sh2r b_sh1s b_sh1r b_rst b_pd] toana
.model toana dac_bridge(out_low=0 out_high={vdig} t_rise=0.2n t_fall=0.2n)
rpd b_pd pd 1k
* The operating point at time zero is the power-down state (the bridges give 0 V there, which would
* be PD low: a biased start that could hide a slow start-up, second review case 1); the sequencer then
* holds PD high in its reset state until the deck enables it at ten.
.ic v(pd)={vdig}
rrst b_rst rst 1k
rsh1r b_sh1r sh1r 1k
rsh1s b_sh1s sh1s 1k
rsh2r b_sh2r sh2r 1k
rsh2s b_sh2s sh2s 1k
rst1 b_st1 st1 1k
rst2 b_st2 st2 1k
rpre b_pre pre 1k

* Time-step guard for the co-simulation (bench only, off the circuit): Icarus cannot step back, so an
* analog step that ngspice rejects after the sequencer has moved on stops the run ("time reversal").
* That happens where a sequencer edge moves a large node, or the circuit switches fast just after one:
* around the reads, where the followers slew; after RST's edges, where an overloaded frame slews VC
* and IN (RST falling) and the next frame dumps a railed hold cap onto VC (RST rising); and where the
* anti-eclipse guard fires and stops a reset sample (design review R17; a 5 nA frame at ff_hot
* stopped there, the guard firing just before SHkR fell), and where SHkR falls after the guard has
* fired (a 5 nA frame at ss, -40 C, res/cap low stopped there, 0.67 us after the guard fired). While
* PRE is low (a read), for about 0.8 us after either edge of RST, for about 0.6 us after the
* anti-eclipse comparator's output (eclipse's node Y) starts to move, or while eclipse's latch is
* set and SH1R or SH2R is high or fell less than about 0.6 us ago, this oscillator puts an analog
* breakpoint every 2 ns on a dummy net, so
* those steps stay short and are accepted; elsewhere it ticks at 1 kHz and costs nothing. Its
* control gctl is built from bench-only copies (B sources that load nothing) and low-passes.
bgrst grst 0 v=v(b_rst)
rglp grst glp 1k
cglp glp 0 2n
bgy gy 0 v=v(xdut.xecl.y)
rgy gy gylp 1k
cgy gylp 0 0.2n
bgsh gsh 0 v=v(b_sh1r)+v(b_sh2r)
rgsh gsh gshlp 1k
cgsh gshlp 0 0.2n
bgq gq 0 v=(v(xdut.xecl.q) > 0.8 && (v(gsh) > {vdig/2} || abs(v(gsh)-v(gshlp)) > 0.1)) ? 0 : {vdig}
bgctl gctl 0 v=min(min(min(v(pre), {vdig}-abs(v(grst)-v(glp))), abs(v(gy)-v(gylp)) > 0.1 ? 0 : {vdig}), v(gq))
aguard gctl guard_d guardclock
.model guardclock d_osc(cntl_array=[0 0.3 0.6 2.5] freq_array=[250e6 250e6 1e3 1e3] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aguardout [guard_d] [guard_a] guardbridge
.model guardbridge dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
rguard guard_a 0 1meg
