.subckt reset_switch IN VC RST VDD VSS

* control buffers: RST -> RSTB -> RSTD (main) -> RSTE (dummy, one delay later)
* L = 1: off (pA, not 0.3 uA at ff_hot) with RST at vdig 0.18 V under VDD
XIP1 RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 RSTD RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 RSTD RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 RSTE RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 RSTE RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* main switch, lvt 0.84/0.15: Ron 1 kOhm at VREF, a pole near 300 MHz with IN's 0.5 pF; about
* 1 fC of channel charge
XMS VC RSTD IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dummy, half width (the lvt minimum): takes the charge XMS releases into IN; drawn beside XMS
* as its own kit device, both its ends on IN
XMD IN RSTE IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends reset_switch
