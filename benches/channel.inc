xdut vdd 0 in vref ibias pd rst sh1r sh1s sh2r sh2s st1 st2 pre outr outs clear_frame
vdd vdd 0 {vdd}

* bench reference, a kit mirror
vbench vbench 0 1.8
iref nref 0 10u
xpref nref nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector
cdet in vref 0.3p
rdet in vref 1g
ddet vref in dphoto
.model dphoto d(is=1e-15 n=1.2 cjo=0)

* column lines
cline_r outr 0 3p
cline_s outs 0 3p

* sequencer: outputs tlat after their clock edge, tmax < tlat, so d_cosim never cuts a step
.param tmax=400n
.param tlat={tmax+1n}
* lead: 10 cycles (LEAD of rtl/sequencer_cosim.sv)
.param tlead={10*50n+tmax}
vclkctl clkctl 0 1
aclk clkctl clk clock20
.model clock20 d_osc(cntl_array=[0 2] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
ven en_a 0 pwl(0 0 {ten-tlead} 0 {ten-tlead+0.2n} {vdig} {toff-tlead} {vdig} {toff-tlead+0.2n} 0)
vrstn rstn_a 0 pwl(0 0 50n 0 50.2n {vdig})
vpdi pdi_a 0 pwl(0 {vdig} {tlat+30n} {vdig} {tlat+30.2n} 0)
ain [en_a rstn_a pdi_a] [en_d rstn_d pdi_d] tolog
.model tolog adc_bridge(in_low={vdig/2} in_high={vdig/2})
aseq [en_d rstn_d clk] [d_guard d_pre d_st2 d_st1 d_sh2s d_sh2r d_sh1s d_sh1r d_rst d_pd] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay={tlat}
* power-down until the sequencer's first output arrives
apdor [d_pd pdi_d] d_pdo pdor
.model pdor d_or(rise_delay=1e-12 fall_delay=1e-12)
aout [d_pre d_st2 d_st1 d_sh2s d_sh2r d_sh1s d_sh1r d_rst d_pdo] [b_pre b_st2 b_st1 b_sh2s b_sh2r b_sh1s b_sh1r b_rst b_pd] toana
.model toana dac_bridge(out_low=0 out_high={vdig} t_rise=0.2n t_fall=0.2n)
.ic v(pd)={vdig}
rpd b_pd pd 1k
rrst b_rst rst 1k
rsh1r b_sh1r sh1r 1k
rsh1s b_sh1s sh1s 1k
rsh2r b_sh2r sh2r 1k
rsh2s b_sh2s sh2s 1k
rst1 b_st1 st1 1k
rst2 b_st2 st2 1k
rpre b_pre pre 1k

* step guard: a breakpoint every 40 ns around each sequencer edge,
* every 5 ns for about 290 ns after ST rises (the read's settling)
aguardon [d_guard] [guard_on] guardon
.model guardon dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)
rguardon guard_on 0 1meg
bgst gst 0 v=v(b_st1)+v(b_st2)
rgst gst gstlp 1k
cgst gstlp 0 100p
bgctl gctl 0 v=(v(gst)-v(gstlp) > 0.1) ? 2 : v(guard_on)
aguard gctl guard_d guardclock
.model guardclock d_osc(cntl_array=[0 0.3 0.6 1.3 1.6 2.5] freq_array=[1e3 1e3 12.5e6 12.5e6 100e6 100e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aguardout [guard_d] [guard_a] guardbridge
.model guardbridge dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
rguard guard_a 0 1meg
