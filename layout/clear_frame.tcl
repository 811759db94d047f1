file delete -force clear_frame.mag
set BLOCKS {bias ctia reset_switch eclipse sample_bank buffer_pair}
foreach c $BLOCKS { gds read $c.gds }

proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [g5 [expr {min($x0,$x1)}]]um [g5 [expr {min($y0,$y1)}]]um [g5 [expr {max($x0,$x1)}]]um [g5 [expr {max($y0,$y1)}]]um
    paint $layer
}
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# wires: metal2 0.32, metal3 and metal4 0.6, metal5 1.6
proc h2 {y x0 x1} { rect metal2 $x0 [expr {$y-0.16}] $x1 [expr {$y+0.16}] }
proc h3 {y x0 x1 {w 0.6}} { rect metal3 $x0 [expr {$y-$w/2}] $x1 [expr {$y+$w/2}] }
proc v4 {x y0 y1 {w 0.6}} { rect metal4 [expr {$x-$w/2}] $y0 [expr {$x+$w/2}] $y1 }
proc h5 {y x0 x1} { rect metal5 [expr {min($x0,$x1)-0.8}] [expr {$y-0.8}] [expr {max($x0,$x1)+0.8}] [expr {$y+0.8}] }
proc v5 {x y0 y1} { rect metal5 [expr {$x-0.8}] [expr {min($y0,$y1)-0.8}] [expr {$x+0.8}] [expr {max($y0,$y1)+0.8}] }
# vias with their pads
proc via {n x y} {
    switch $n {
        1 { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
        2 { sq metal2 $x $y 0.185; sq metal3 $x $y 0.25; sq via2 $x $y 0.14 }
        3 { rect metal3 [expr {$x-0.3}] [expr {$y-0.2}] [expr {$x+0.3}] [expr {$y+0.2}]; sq metal4 $x $y 0.3; sq via3 $x $y 0.16 }
        4 { sq metal4 $x $y 0.65; sq metal5 $x $y 0.8; sq via4 $x $y 0.6 }
    }
}
proc stack {x y from to} { for {set n $from} {$n < $to} {incr n} { via $n $x $y } }

# blocks: each one's box and label centres in its own um, read before the macro is opened
set PORTS {
    bias {VREF PD IBIAS BIASB}
    ctia {IN INN VC}
    reset_switch {RST}
    eclipse {VC VREF RST SH1R SH2R SH1RG SH2RG BIASC PD}
    sample_bank {}
    buffer_pair {BINR BINS FBR FBS OUTR OUTS PD}
}
foreach c $BLOCKS {
    load $c -silent
    select top cell
    set BB($c) [lmap v [box values] {expr {$v / 200.0}}]
    foreach name [dict get $PORTS $c] {
        findlabel $name
        lassign [box values] x0 y0 x1 y1
        set LAB($c,$name) [list [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}]]
    }
}
proc bw {c} { global BB; return [expr {[lindex $BB($c) 2] - [lindex $BB($c) 0]}] }
proc bh {c} { global BB; return [expr {[lindex $BB($c) 3] - [lindex $BB($c) 1]}] }
# a block's point in the macro: its box's lower left at X Y, turned by fx (mirror in x) and fy
proc at {c x y} {
    global BB PL
    lassign $BB($c) x0 y0 x1 y1
    lassign $PL($c) X Y fx fy
    set mx [expr {$fx ? $X + $x1 - $x : $X + $x - $x0}]
    set my [expr {$fy ? $Y + $y1 - $y : $Y + $y - $y0}]
    return [list $mx $my]
}
proc pin {c name} { global LAB; return [at $c {*}$LAB($c,$name)] }
proc px {c name} { return [lindex [pin $c $name] 0] }
proc place {c X Y {fx 0} {fy 0}} {
    global PL BB
    set PL($c) [list $X $Y $fx $fy]
    load clear_frame -silent
    box values [g5 $X]um [g5 $Y]um [g5 $X]um [g5 $Y]um
    getcell $c
    if {$fx} { sideways }
    if {$fy} { upsidedown }
    select clear
}

# floor plan: bias | ctia | reset switch under the guard | control lane, with the bank (turned
# half round) and the followers above; the bank placed so that its two lines to the followers match
set Y1 8.0
set XBIAS 1.5
set XBUF 1.5
set XC [expr {$XBIAS + [bw bias] + 6.0}]
set XK [expr {$XC + [bw ctia] + 0.6}]
set XL [expr {$XK + [bw reset_switch] + 3.3}]
set W [expr {$XL + 9.5}]
set XBK [expr {$XBUF + 52.1}]
set Y2 [expr {$Y1 + [bh bias] + 9.0}]
set Y3 [expr {$Y2 + [bh sample_bank] + 8.0}]
set H [expr {$Y3 + [bh buffer_pair] + 3.0}]
place bias $XBIAS $Y1
place ctia $XC $Y1
place reset_switch $XK $Y1
# the reset switch 0.6 um off Cint (MIM to metal3), its IN and VC ends bridged
foreach {y0 y1} {8.955 9.955 14.75 15.35} { rect metal4 [expr {$XK - 0.7}] [expr {$Y1 + $y0}] [expr {$XK + 0.1}] [expr {$Y1 + $y1}] }
set YE [expr {$Y1 + 169.5}]
place eclipse $XK $YE
place sample_bank $XBK $Y2 1 1
place buffer_pair $XBUF $Y3
# lane lines, 1 um apart
set i 0
foreach net {RST SH1R SH2R PD SH1S SH2S ST1 ST2 PRE} { set LX($net) [expr {$XL + $i}]; incr i }
set LX(SH1RG) $LX(SH1R)
set LX(SH2RG) $LX(SH2R)

# bank controls: each track out of the bank's edge to its lane line
foreach {net ly} {SH1RG 1.0 SH1S 1.8 SH2RG 2.6 SH2S 3.4 ST1 4.2 ST2 5.0 PRE 5.8 PD 6.6} {
    lassign [at sample_bank 0.34 $ly] x y
    h2 $y [expr {$x - 0.3}] $LX($net)
    stack $LX($net) $y 2 4
    set LTOP($net) $y
}
# bank to followers: up to metal5 at each track's outer end, over to the input's pad, down onto it
foreach {net lx ly} {BINR 133.84 38.3 BINS 105.62 39.1} {
    lassign [at sample_bank $lx $ly] x y
    lassign [pin buffer_pair $net] bx by
    stack $x $y 2 5
    h5 $y $x $bx
    v5 $bx $y $by
    via 4 $bx $by
}
# bank supplies and VREF out to the left, down to the mid strap and the bias
set YM [expr {$Y1 + 222.5}]
foreach {net lx ly vx} {VSS 150.16 34.3 46.0 VDD 154.16 35.1 47.5 VREF 142.48 37.5 49.0} {
    lassign [at sample_bank $lx $ly] x y
    h2 $y $x $vx
    stack $vx $y 2 4
    set BKY($net) $y
    set BKX($net) $vx
}
lassign [pin bias VREF] vx vy
set vy [expr {$Y1 + [bh bias]}]
v4 $vx [expr {$vy - 1.0}] $YM
via 3 $vx $YM
h3 $YM $BKX(VREF) $vx
via 3 $BKX(VREF) $YM
v4 $BKX(VREF) $YM $BKY(VREF)

# straps: bottom (the bias's bottom rails), mid (its top rails, up to the guard), under the followers
proc straps {y x0 x1} {
    h3 [expr {$y + 0.8}] $x0 $x1 1.6
    h3 [expr {$y + 2.8}] $x0 $x1 1.6
}
straps $Y1 0 $W
set YMS [expr {$Y1 + [bh bias] - 3.6}]
straps $YMS 0 [expr {$XK - 1.0}]
set YG [expr {$Y3 - 6.6}]
straps $YG 0 $W
foreach net {VSS VDD} dy {0.8 2.8} {
    set x $BKX($net)
    v4 $x [expr {$YMS + $dy - 0.6}] [expr {$YG + $dy + 0.6}]
    via 3 $x [expr {$YMS + $dy}]
    via 3 $x [expr {$YG + $dy}]
}
# follower bus: VSS, VDD, BIASB lines at the buffer's bottom
set BUSY [dict create VSS [expr {$Y3 + 0.17}] VDD [expr {$Y3 + 0.87}] BIASB [expr {$Y3 + 1.57}]]
foreach {net dy lx} {VSS 0.8 4.0 VDD 2.8 5.5 VSS 0.8 229.0 VDD 2.8 230.5} {
    set x [expr {$XBUF + $lx}]
    v4 $x [expr {$YG + $dy - 0.6}] [expr {[dict get $BUSY $net] + 0.3}]
    via 3 $x [expr {$YG + $dy}]
    via 3 $x [dict get $BUSY $net]
}
lassign [pin bias BIASB] x y
v4 $x [expr {$Y1 + [bh bias] - 1.0}] [expr {[dict get $BUSY BIASB] + 0.3}]
via 3 $x [dict get $BUSY BIASB]
# PD to the followers: the lane line up to a track in the gap, the buffer's PD riser down to it
set YPD [expr {$Y3 - 1.5}]
lassign [pin buffer_pair PD] x y
h3 $YPD $x $LX(PD)
via 3 $x $YPD
via 3 $LX(PD) $YPD
v4 $x $YPD [expr {$Y3 + 15.5}] 0.4
set LTOP(PD) $YPD

# outputs to the top edge; each follower's inverting input joined to its output in metal4
foreach {out fb} {OUTR FBR OUTS FBS} {
    lassign [pin buffer_pair $out] ox oy
    lassign [pin buffer_pair $fb] fx fy
    v4 $ox [expr {$Y3 + [bh buffer_pair] - 1.0}] $H
    v4 $fx $fy [expr {$fy + 3.4}] 0.4
    rect metal4 [expr {min($fx, $ox) - 0.2}] [expr {$fy + 2.9}] [expr {max($fx, $ox) + 0.2}] [expr {$fy + 3.4}]
    set EDGE($out) $ox
}

# lane B, between bias and ctia: VREF, BIASC and PD into the ctia's left edge
lassign [pin bias VREF] bx by
set vry [expr {$Y1 + 116.39}]
set cvx [expr {$XC + 0.2}]
rect metal4 [expr {$XBIAS + [bw bias] - 0.5}] [expr {$vry - 0.3}] 108.3 [expr {$vry + 0.3}]
v4 108.0 [expr {$Y1 + 23.3}] $vry
via 3 108.0 [expr {$Y1 + 23.61}]
h3 [expr {$Y1 + 23.61}] 108.0 $cvx
set BCY [expr {$Y1 + 24.02}]
h3 $BCY [expr {$XBIAS + [bw bias] - 0.5}] 105.0
via 3 105.0 $BCY
set YB(PD) 2.0 ; set YB(VREF) 3.2 ; set YB(BIASC) 4.4 ; set YB(RST) 5.6
v4 105.0 $YB(BIASC) $BCY
via 3 105.0 [expr {$Y1 + 14.64}]
h3 [expr {$Y1 + 14.64}] 105.0 $cvx
v4 106.5 $YB(PD) [expr {$Y1 + 12.84}]
via 3 106.5 [expr {$Y1 + 12.54}]
h3 [expr {$Y1 + 12.54}] 106.5 $cvx

# bottom channel: PD, VREF, BIASC, RST tracks; pins on the bottom edge
set LX(VREF) [expr {$XK + [bw reset_switch] + 1.0}]
set LX(BIASC) [expr {$LX(VREF) + 1.0}]
lassign [pin bias PD] x y
v4 $x $YB(PD) [expr {$Y1 + 0.5}]
h3 $YB(PD) $x $LX(PD)
foreach xx [list $x 106.5 $LX(PD)] { via 3 $xx $YB(PD) }
lassign [pin bias VREF] x y
v4 $x 0 [expr {$Y1 + 0.5}]
h3 $YB(VREF) $x $LX(VREF)
via 3 $x $YB(VREF)
via 3 $LX(VREF) $YB(VREF)
h3 $YB(BIASC) 105.0 $LX(BIASC)
via 3 105.0 $YB(BIASC)
via 3 $LX(BIASC) $YB(BIASC)
lassign [pin reset_switch RST] x y
v4 $x $YB(RST) [expr {$Y1 + 0.5}]
h3 $YB(RST) $x $LX(RST)
via 3 $x $YB(RST)
via 3 $LX(RST) $YB(RST)
lassign [pin bias IBIAS] x y
v4 $x 0 [expr {$Y1 + 0.5}]
set EDGE(IBIAS) $x
set EDGE(VREF) [px bias VREF]
# IN and INN joined under the ctia; IN to the edge
lassign [pin ctia IN] ix iy
lassign [pin ctia INN] nx ny
v4 $ix 0 [expr {$Y1 + 0.5}]
v4 $nx 6.5 [expr {$Y1 + 0.5}] 0.8
rect metal4 $nx 6.5 $ix 7.1
set EDGE(IN) $ix

# under the guard: VC, VREF, BIASC, PD, RST, SH1R, SH2R tracks to its bottom pins
lassign [pin ctia VC] vcx vcy
set i 0
foreach net {VC VREF BIASC PD RST SH1R SH2R} {
    set y [expr {$Y1 + 162.9 + 0.9 * $i}]
    incr i
    set ex [px eclipse $net]
    set sx [expr {$net eq "VC" ? $vcx : $LX($net)}]
    h3 $y $ex $sx
    via 3 $ex $y
    via 3 $sx $y
    v4 $ex $y [expr {$YE + 0.5}] 0.5
    if {![info exists LTOP($net)]} { set LTOP($net) $y }
}
# VC up to the bank's tracking resistor
v4 $vcx [expr {$vcy - 0.5}] $YM 0.8
via 3 $vcx $YM
lassign [at sample_bank 2.0 152.9] bvx bvy
h3 $YM $vcx $bvx
via 3 $bvx $YM
v4 $bvx $YM $bvy
stack $bvx $bvy 1 4
# guard outputs to their lane lines
foreach net {SH1RG SH2RG} dy {219.0 220.0} {
    lassign [pin eclipse [string range $net 0 3]G] x y
    set y [expr {$Y1 + $dy}]
    v4 $x [expr {$YE + [bh eclipse] - 0.5}] $y 0.5
    via 3 $x $y
    h3 $y $x $LX($net)
    via 3 $LX($net) $y
    set LBOT($net) $y
}
# guard rails out to jumpers onto the mid strap
foreach net {VSS VDD} dy {0.8 2.7} jx {204.0 205.5} sy {0.8 2.8} {
    h3 [expr {$YE + $dy}] [expr {$jx - 0.3}] $XK 1.6
    v4 $jx [expr {$YE + $dy}] [expr {$YMS + $sy}]
    via 3 $jx [expr {$YE + $dy}]
    via 3 $jx [expr {$YMS + $sy}]
}

# lane lines: from the bottom edge (or the guard) to their last track
foreach net {RST SH1R SH2R PD SH1S SH2S ST1 ST2 PRE} {
    v4 $LX($net) 0 [expr {$LTOP($net) + 0.3}]
    set EDGE($net) $LX($net)
}
foreach net {SH1RG SH2RG} { v4 $LX($net) $LBOT($net) [expr {$LTOP($net) + 0.3}] }
v4 $LX(VREF) $YB(VREF) [expr {$LTOP(VREF) + 0.3}]
v4 $LX(BIASC) $YB(BIASC) [expr {$LTOP(BIASC) + 0.3}]

# ports: metal4 ends on the bottom and top edges, supplies on the bottom strap
set n 0
proc portlabel {name layer x y class use} {
    global n
    box values [g5 [expr {$x - 0.2}]]um [g5 $y]um [g5 [expr {$x + 0.2}]]um [g5 [expr {$y + 0.4}]]um
    label $name c $layer
    port make [incr n]
    port class $class
    port use $use
}
foreach net {IN IBIAS} { portlabel $net metal4 $EDGE($net) 0 input analog }
portlabel VREF metal4 $EDGE(VREF) 0 output analog
foreach net {PD RST SH1R SH1S SH2R SH2S ST1 ST2 PRE} { portlabel $net metal4 $EDGE($net) 0 input signal }
foreach net {OUTR OUTS} { portlabel $net metal4 $EDGE($net) [expr {$H - 0.4}] output analog }
portlabel VSS metal3 1.0 [expr {$Y1 + 0.6}] inout ground
portlabel VDD metal3 1.0 [expr {$Y1 + 2.6}] inout power
# the macro's box, in lambda (0.01 um)
property FIXED_BBOX "0 0 [expr {round($W * 100)}] [expr {round($H * 100)}]"
puts "MACRO [g5 $W] x [g5 $H]"
gds write clear_frame.gds
lef write clear_frame.lef
quit -noprompt
