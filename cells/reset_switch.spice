* reset_switch: the CTIA reset across Cint (VC to IN), with a charge-injection dummy on IN.
* RST high = reset (VC = IN = VREF). RST arrives at vdig through 1 kOhm; every gate here is
* driven from VDD by the cell's own inverters: RST -> RSTB -> RSTD (main switch) -> RSTE (dummy).
* The dummy's gate (RSTE) rises one inverter delay after the main gate (RSTD) falls, so the dummy
* takes up the charge the main switch releases into IN instead of being filled while the main
* switch is still on.
*
* Off-leakage (integrating, RST low): the main switch's gate is at VSS and its IN-side terminal
* sits at VREF (0.26 to 0.35 V), so Vgs = -VREF with the body effect of Vsb = VREF: its channel
* leakage from VC is far below a fA-level junction figure even at ff_hot with 0.85 V across.
* A T-switch was considered and not taken: its middle node would have to be held at VREF to help
* (VREF is not a port here); held at VC it changes nothing, and held at VSS it leaves the IN-side
* device at Vgs = 0 with VREF across, which leaks more. What remains on IN is the gate-edge
* junction leakage of the diffusions on IN (main switch's source side and the dummy), a constant
* dark current at VREF that does not depend on VC; the diffusions on IN are therefore kept to the
* minimum width.
.subckt reset_switch IN VC RST VDD VSS

* control buffers, regular-Vt inverters; the first PMOS has L = 1 so that it stays off (pA, not
* 0.3 uA at ff_hot) when RST is high at vdig 0.18 V below VDD
XIP1 RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 RSTD RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 RSTD RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 RSTE RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 RSTE RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* main switch, lvt W/L = 0.84/0.15: Ron about 1 kOhm at VREF with the gate at 1.71 V (the reset
* loop's series pole with IN's 0.5 pF sits near 300 MHz); channel charge about 1 fC, half of it
* toward IN, which the dummy cancels. Drain on VC, source on IN.
XMS VC RSTD IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dummy, half width (0.42, the lvt minimum), drain and source both on IN, gate on the complementary
* phase RSTE. In layout it shares the main switch's IN diffusion: that shared diffusion is counted
* once, on XMS (ad = pd = 0 here).
XMD IN RSTE IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0 as=0.1218 pd=0 ps=1.42

* estimated wire loads: switch gates run about 10 um
CWD RSTD VSS 1f
CWE RSTE VSS 1f
.ends reset_switch
