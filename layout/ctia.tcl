file delete -force ctia.mag
load ctia -silent

source [file join [file dirname [info script]] common paint.tcl]
source [file join [file dirname [info script]] common tracks.tcl]
proc v12 {x y {flat 0}} { v1 $x $y $flat; v2 $x $y }
proc v123 {x y {flat 0}} { v1 $x $y $flat; v2 $x $y; v3 $x $y; rect metal3 [expr {$x - 0.19}] [expr {$y - 0.33}] [expr {$x + 0.19}] [expr {$y + 0.33}] }
proc v23 {x y} { v2 $x $y; v3 $x $y; rect metal3 [expr {$x - 0.19}] [expr {$y - 0.33}] [expr {$x + 0.19}] [expr {$y + 0.33}] }
# metal2 straps 0.37 tall, metal3 columns 0.38 wide
proc m2 {x1 x2 y} { hl metal2 [expr {min($x1, $x2) - 0.14}] [expr {max($x1, $x2) + 0.14}] $y 0.185 }
proc m3 {x y1 y2} { vl metal3 $x [expr {min($y1, $y2) - 0.17}] [expr {max($y1, $y2) + 0.17}] 0.19 }
proc m4 {x y1 y2 {h 0.2}} { vl metal4 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] $h }

# a kit device, its ring's centre line at x0 y0 (lower left); geometry kept in dev(NAME,*)
proc mos {name type w l nf x0 y0 args} {
    global dev
    set p [expr {$l + 0.29}]
    if {[string match pfet* $type]} { set hh [expr {$w / 2.0 + 0.83}]; set go 0.32 } \
    else { set hh [expr {$w / 2.0 + 0.785}]; set go 0.275 }
    set hw [expr {$nf * $p / 2.0 + 0.57}]
    box values [g5 $x0]um [g5 $y0]um [g5 $x0]um [g5 $y0]um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf {*}$args
    set cx [expr {$x0 + $hw}]
    set cy [expr {$y0 + $hh}]
    set dev($name,cx) $cx
    set dev($name,cy) $cy
    set dev($name,p) $p
    set dev($name,nf) $nf
    set dev($name,x1) [expr {$x0 + 2 * $hw}]
    set dev($name,y1) [expr {$y0 + 2 * $hh}]
    set dev($name,pt) [expr {$cy + $w / 2.0 + $go}]
    set dev($name,pb) [expr {$cy - $w / 2.0 - $go}]
    set dev($name,st) [expr {$cy + $w / 2.0}]
    set dev($name,sb) [expr {$cy - $w / 2.0}]
    set dev($name,ph) [expr {max($l / 2.0 - 0.02, 0.145)}]
}
# strip k (0 to nf), gate j (1 to nf)
proc sx {name k} { global dev; return [expr {$dev($name,cx) + ($k - $dev($name,nf) / 2.0) * $dev($name,p)}] }
proc gx {name j} { global dev; return [expr {$dev($name,cx) + ($j - 0.5 - $dev($name,nf) / 2.0) * $dev($name,p)}] }
# metal1 bar over the gate pads j1..j2 at the top (t) or bottom (b)
proc gbar {name j1 j2 side} {
    global dev
    set y $dev($name,p$side)
    hl metal1 [expr {[gx $name $j1] - $dev($name,ph)}] [expr {[gx $name $j2] + $dev($name,ph)}] $y 0.115
}
# a strap: via1 on each strip of net over y, metal2 from the first to the last and to the xs given
proc strap {name nets net y args} {
    set xs $args
    set k 0
    foreach n $nets {
        if {$n eq $net} { v1 [sx $name $k] $y; lappend xs [sx $name $k] }
        incr k
    }
    m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

# cell
set WC 100.0
# rails
set yVSS 0.8
set yVDD 2.9
proc rail {net y} { global WC; hl metal3 0 $WC $y 0.8 }
rail VSS $yVSS
rail VDD $yVDD

# input pair: two rows cross-coupled, 8 fingers of 7.5/1.25 a side; row a d A A B B B B A A d, row b
# d B B A A A A B B d (A XMP1 on INN, B XMP2 on VREF), dummies on TAIL; the rows share their ring,
# INN's gate bar runs on it between them
set XP 71.0
set YP 5.8
mos XPa pfet_01v8_lvt 7.5 1.25 10 $XP $YP viagb 100
mos XPb pfet_01v8_lvt 7.5 1.25 10 $XP [expr {$dev(XPa,y1)}] viagt 100
set pa {T T X1 T X2 T X2 T X1 T T}
set pb {T T X2 T X1 T X1 T X2 T T}
# INN: bar on the shared ring, A gates up from row a and down from row b
set yINN $dev(XPa,y1)
set xINN 88.6
hl metal1 [expr {[gx XPa 2] - 0.605}] [expr {$xINN + 0.16}] $yINN 0.115
foreach j {2 3 8 9} { vl metal1 [gx XPa $j] $dev(XPa,pt) $yINN 0.3 }
foreach j {4 5 6 7} { vl metal1 [gx XPb $j] $dev(XPb,pb) $yINN 0.3 }
# dummies: gate to the outer strip (TAIL)
foreach {r j k} {XPa 1 0 XPa 10 10 XPb 1 0 XPb 10 10} {
    set xs [sx $r $k]
    set xg [gx $r $j]
    set xi [expr {$xs < $xg ? $xs - 0.115 : $xg - 0.3}]
    set xo [expr {$xs < $xg ? $xg + 0.3 : $xs + 0.115}]
    rect metal1 $xi [expr {$dev($r,st) - 0.1}] $xo [expr {$dev($r,pt) + 0.115}]
}
# VREF: row a's B gates below, row b's above
gbar XPa 4 7 b
gbar XPb 2 3 t
gbar XPb 8 9 t
set xVREF 69.5
set xTAIL 68.7
set xX1 67.9
set xX2 67.1
v1 [gx XPb 2] $dev(XPb,pt) 1
v1 [gx XPb 9] $dev(XPb,pt) 1
m2 $xVREF [gx XPb 9] $dev(XPb,pt)
v1 [gx XPa 4] $dev(XPa,pb) 1
m2 $xVREF [gx XPa 4] $dev(XPa,pb)
v2 $xVREF $dev(XPb,pt)
v2 $xVREF $dev(XPa,pb)
m3 $xVREF $dev(XPa,pb) $dev(XPb,pt)
# drains and tail: straps over each row to the columns on the left
foreach {r nets} [list XPa $pa XPb $pb] {
    set cy $dev($r,cy)
    foreach {net dy col} [list T -2.1 $xTAIL X1 -0.7 $xX1 X2 0.7 $xX2 T 2.1 $xTAIL] {
        if {$r eq "XPb" && $net ne "T"} { set dy [expr {-$dy}] }
        set y [expr {$cy + $dy}]
        strap $r $nets $net $y $col
        v2 $col $y
    }
}
m3 $xTAIL [expr {$dev(XPa,cy) - 2.1}] [expr {$dev(XPb,cy) + 2.1}]
m3 $xX1 [expr {$dev(XPa,cy) - 0.7}] [expr {$dev(XPb,cy) + 0.7}]
m3 $xX2 [expr {$dev(XPa,cy) + 0.7}] [expr {$dev(XPb,cy) - 0.7}]
# well ring to VDD
foreach x [list [expr {$XP + 9.5}] [expr {$dev(XPa,x1) - 1.0}]] {
    v12 $x $YP 1
    m3 $x $yVDD $YP
}

# Cint: rotated, its end contact (VC) on top; top plate IN, contacted on a band across its middle
# (ccov 20: the contact's metal4 over the bottom plate extracts as IN-VC coupling, 7 fF at full cover)
set XI 90.6
set YI 5.0
set CI 8.325
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCINT w $CI l $CI ccov 20
select cell XCINT
clockwise 270
move to [g5 $XI]um [g5 $YI]um
select clear
# IN and INN down to the bottom edge, VSS shields outside them
set xIN 91.5
v123 $xINN $yINN 1
rect metal4 [expr {$xINN - 0.4}] 0 [expr {$xINN + 0.4}] [expr {$yINN + 0.2}]
set yIN [expr {$YI + 0.2 + $CI / 2.0}]
rect metal4 [expr {$xIN - 0.5}] 0 [expr {$xIN + 0.5}] [expr {$YI - 0.4}]
rect metal4 [expr {$xIN - 0.25}] [expr {$YI - 0.4}] [expr {$xIN + 0.25}] $yIN
foreach {x y2} [list [expr {$xINN - 1.8}] [expr {$yINN + 2.0}] [expr {$xIN + 2.1}] [expr {$YI - 0.1}]] {
    rect metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $y2
    v3 $x $yVSS
}
# IN and VC at the right edge
rect metal4 [expr {$XI + $CI - 0.51}] [expr {$yIN - 0.5}] $WC [expr {$yIN + 0.5}]
rect metal4 [expr {$XI + $CI - 0.51}] [expr {$YI + $CI + 1.24}] $WC [expr {$YI + $CI + 1.84}]

# supply columns beside the pair's
set xVSS 65.5
set xVDD 66.3

# mirror XMN3/XMN4: 2 fingers of 14.5/8 a side, A B B A, a shorted dummy at each end; gates and
# dummies on X1
set Y2 26.5
mos XM34 nfet_01v8_lvt 14.5 8 6 48.0 $Y2 viagb 100
set pm {X1 X1 VSS X2 VSS X1 X1}
gbar XM34 1 6 t
foreach k {1 5} { vl metal1 [sx XM34 $k] [expr {$dev(XM34,st) - 0.1}] $dev(XM34,pt) 0.115 }
# second stage XMN6: 8 fingers of 10/5, gate X2
mos XN6 nfet_01v8 10 5 8 2.5 $Y2 viagb 100
set p6 {VSS OUT VSS OUT VSS OUT VSS OUT VSS}
gbar XN6 1 8 t
# row 2 straps
set yN6S 29.5
set yM34S 31.5
set yX1 33.5
set yX2 35.5
set yOUT2 36.8
strap XN6 $p6 VSS $yN6S $xVSS
strap XM34 $pm VSS $yM34S $xVSS
strap XM34 $pm X1 $yX1 $xX1
strap XM34 $pm X2 $yX2 $xX2
set xN6g [expr {$dev(XN6,x1) + 0.65}]
strap XN6 $p6 OUT $yOUT2
v2 $xVSS $yN6S
v2 $xVSS $yM34S
v2 $xX1 $yX1
v2 $xX2 $yX2
# X2 to XMN6's gates: the bar out past the ring, down to the X2 strap
hl metal1 [gx XN6 8] [expr {$xN6g + 0.13}] $dev(XN6,pt) 0.115
vl metal1 $xN6g $yX2 $dev(XN6,pt) 0.13
v1 $xN6g $yX2
m2 $xN6g $xX2 $yX2
# rings to VSS
m2 [expr {$dev(XN6,x1) - 1.5}] $xVSS $Y2
v1 [expr {$dev(XN6,x1) - 1.5}] $Y2 1
v1 [expr {48.0 + 1.5}] $Y2 1
v2 $xVSS $Y2
m3 $xX1 [expr {$dev(XPa,cy) - 0.7}] $yX1
m3 $xX2 [expr {$dev(XPa,cy) + 0.7}] $yX2

# pmos mirror on BIASC: 18 drains of 2 fingers of 5/4 (10/4 per 5 uA) in two rows, a shorted
# dummy at each end; T tail XMP5 (11), O load XMP7 (6), D diode XMPD (1); gates on one metal1
# sheet over the shared ring
set Y3 45.0
mos XPc pfet_01v8_lvt 5 4 20 2.0 $Y3 viagb 100
mos XPd pfet_01v8_lvt 5 4 20 2.0 $dev(XPc,y1) viagt 100
set pc {VDD VDD T VDD O VDD T VDD T VDD D VDD T VDD T VDD O VDD T VDD VDD}
set pd {VDD VDD O VDD T VDD T VDD O VDD T VDD O VDD T VDD T VDD O VDD VDD}
rect metal1 [expr {[gx XPc 2] - $dev(XPc,ph)}] [expr {$dev(XPc,pt) - 0.115}] [expr {[gx XPc 19] + $dev(XPc,ph)}] [expr {$dev(XPd,pb) + 0.115}]
# dummies: gates to the outer strips (VDD)
foreach {r j k s} {XPc 1 0 t XPc 20 20 t XPd 1 0 b XPd 20 20 b} {
    set xs [sx $r $k]
    set xg [gx $r $j]
    set xi [expr {$xs < $xg ? $xs - 0.115 : $xg - 0.3}]
    set xo [expr {$xs < $xg ? $xg + 0.3 : $xs + 0.115}]
    if {$s eq "t"} { rect metal1 $xi [expr {$dev($r,st) - 0.1}] $xo [expr {$dev($r,pt) + 0.115}] } \
    else { rect metal1 $xi [expr {$dev($r,pb) - 0.115}] $xo [expr {$dev($r,sb) + 0.1}] }
}
vl metal1 [sx XPc 10] [expr {$dev(XPc,st) - 0.1}] $dev(XPc,pt) 0.115
set yCV 46.5
set yCT 47.7
set yCO 48.9
set yX2R 50.1
set yDO 53.3
set yDT 54.5
set yDV 55.7
set xLANE 89.91
strap XPc $pc VDD $yCV $xVDD
strap XPc $pc T $yCT $xTAIL
strap XPc $pc O $yCO $xLANE
strap XPd $pd O $yDO $xLANE
strap XPd $pd T $yDT $xTAIL
strap XPd $pd VDD $yDV $xVDD
foreach y [list $yCV $yDV] { v2 $xVDD $y }
foreach y [list $yCT $yDT] { v2 $xTAIL $y }
m3 $xVDD $yVDD $yDV
m3 $xTAIL [expr {$dev(XPa,cy) - 2.1}] $yDT
# ring: bottom side to the VDD strap
foreach x [list 20.0 60.0] { v1 $x $Y3 1; vl metal2 $x $Y3 $yCV 0.13 }
# OUT: the straps to the lane
foreach y [list $yCO $yDO $yOUT2] { v23 $xLANE $y }
m2 [sx XN6 7] $xLANE $yOUT2

# small devices, one finger each, tops aligned at yST; every pin up to a metal3 track of its net
set yST 10.2
# track heights: X1, X2, VREF at their pair straps
set trk [dict create VSS 11.14 VDD 11.84 PD 12.54 PDD 13.24 PDB 13.94 BIASC 14.64 GCLN 15.34 \
    OUT 16.04 GCL 16.74 X2 18.84 X1 20.24 VREF 23.61]
set span [dict create]
# small transistor at x0: strips s d, gate g, body b; short channels jog the strips out
proc fet {name type w l s g d b x0} {
    global dev yST
    if {[string match pfet* $type]} { set hh [expr {$w / 2.0 + 0.83}] } else { set hh [expr {$w / 2.0 + 0.785}] }
    mos $name $type $w $l 1 $x0 [expr {$yST - 2 * $hh}] viagt 100
    set cy $dev($name,cy)
    if {$l < 1} {
        foreach {k net ex} [list 0 $s [expr {$x0 - 0.35}] 1 $d [expr {$dev($name,x1) + 0.35}]] {
            hl metal1 [sx $name $k] $ex $cy 0.115
            pin $net $ex $cy 1
        }
    } else {
        pin $s [sx $name 0] $cy
        pin $d [sx $name 1] $cy
    }
    pin $g [gx $name 1] $dev($name,pt) 1
    # the bottom gate pad to metal1's minimum area
    if {$l < 0.5} { rect metal1 [expr {[gx $name 1] - 0.18}] [expr {$dev($name,pb) - 0.13}] [expr {[gx $name 1] + 0.18}] [expr {$dev($name,pb) + 0.13}] }
    pin $b [expr {$x0 + 0.15}] $dev($name,y1) 1
    return [expr {$dev($name,x1)}]
}
set x 2.0
set x [expr {[fet XIN1 nfet_01v8 0.42 0.15 VSS PD PDB VSS $x] + 2.0}]
set x [expr {[fet XIN2 nfet_01v8 0.42 0.15 VSS PDB PDD VSS $x] + 2.0}]
set x [expr {[fet XMX1 nfet_01v8 0.42 0.15 VSS PDD X1 VSS $x] + 2.0}]
set x [expr {[fet XMX2 nfet_01v8 0.42 0.15 VSS PDD X2 VSS $x] + 2.0}]
set x [expr {[fet XMOD nfet_01v8 1 0.5 VSS PDD OUT VSS $x] + 2.0}]
set x [expr {[fet XMCLD nfet_01v8 1 2 VSS GCLN GCLN VSS $x] + 2.0}]
set x [expr {[fet XMCLS nfet_01v8 1 2 VSS GCLN GCL VSS $x] + 3.0}]
set x [expr {[fet XIP1 pfet_01v8 0.84 1 VDD PD PDB VDD $x] + 2.0}]
set x [expr {[fet XIP2 pfet_01v8 0.84 0.15 VDD PDB PDD VDD $x] + 2.0}]
set x [expr {[fet XMPU pfet_01v8 0.84 0.15 VDD PDB BIASC VDD $x] + 2.0}]
set x [expr {[fet XMCLR pfet_01v8_lvt 4 4 VDD BIASC GCLN VDD $x] + 2.0}]
# links out of the channel
set xL 64.6
use VSS $xVSS
use VDD $xL
v2 $xL [dict get $trk VDD]
m2 $xL $xVDD [dict get $trk VDD]
v2 $xVDD [dict get $trk VDD]
foreach net {X1 X2 VREF} { use $net $xL; v2 $xL [dict get $trk $net] }
m2 $xL $xX1 [dict get $trk X1]
m2 $xL $xX2 [dict get $trk X2]
m2 $xL $xVREF [dict get $trk VREF]
v2 $xX1 [dict get $trk X1]
v2 $xX2 [dict get $trk X2]
v2 $xVREF [dict get $trk VREF]
m3 $xVREF $dev(XPb,pt) [dict get $trk VREF]
# ports at the left edge
foreach net {PD BIASC VREF} { use $net 0.0 }
# OUT, BIASC and GCL leave on metal4
set xOo 30.5
set xBo 32.0
set xGo 1.0
foreach {net xo} [list OUT $xOo BIASC $xBo GCL $xGo] { use $net $xo; v3 $xo [dict get $trk $net] }
m4 $xOo [dict get $trk OUT] $yOUT2
v23 $xOo $yOUT2
set yBS [expr {($dev(XPc,pt) + $dev(XPd,pb)) / 2.0}]
v123 $xBo $yBS 1
m4 $xBo [dict get $trk BIASC] $yBS
# tracks
dict for {net sp} $span {
    lassign $sp a b
    set y [dict get $trk $net]
    hl metal3 [expr {max($a - 0.19, 0)}] [expr {$b + 0.19}] $y 0.17
}
foreach net {PD BIASC VREF} { rect metal3 0 [expr {[dict get $trk $net] - 0.3}] 1.0 [expr {[dict get $trk $net] + 0.3}] }

# swing limit beside the array: XMCL 4 fingers of 10/1 (OUT VSS OUT VSS OUT, gate GCL), XMRL, XRCL
set Y4 59.8
mos XMCL pfet_01v8 10 1 4 2.0 $Y4 viagb 100
set pl {OUT VSS OUT VSS OUT}
gbar XMCL 1 4 t
set yLO 62.0
set yLS 64.5
set xLL 27.09
strap XMCL $pl OUT $yLO $xLL
v23 $xLL $yLO
strap XMCL $pl VSS $yLS 21.0
v2 21.0 $yLS
# XMCL's gate bar out to GCL's riser; its ring to the mirror's
hl metal1 $xGo [gx XMCL 1] $dev(XMCL,pt) 0.115
v123 $xGo $dev(XMCL,pt) 1
m4 $xGo [dict get $trk GCL] $dev(XMCL,pt)
vl metal1 5.0 $dev(XPd,y1) $Y4 0.13
# XMRL: diode on GCL, source SCL
mos XMRL pfet_01v8 2 1 1 11.3 $Y4 viagb 100
vl metal1 12.0 $dev(XPd,y1) $Y4 0.13
# one n-well with the mirror's
rect nwell 1.7 $dev(XPd,y1) [expr {$dev(XMRL,x1) + 0.3}] $Y4
rect metal1 [expr {[gx XMRL 1] + 0.2}] [expr {$dev(XMRL,st) - 0.1}] [expr {[sx XMRL 1] + 0.115}] [expr {$dev(XMRL,pt) + 0.115}]
vl metal1 [gx XMRL 1] $dev(XMRL,pt) $dev(XMCL,pt) 0.13
hl metal1 [gx XMCL 4] [gx XMRL 1] $dev(XMCL,pt) 0.115
# XRCL: 12 columns of 14.77 um, ends VDD (left) and SCL (right) at the bottom
set XR 2.0
set YR 73.5
box values [g5 $XR]um [g5 $YR]um [g5 $XR]um [g5 $YR]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRCL l 14.77 nx 12 snake 1 viagb 100
foreach x [list [expr {$XR + 0.74}] [expr {$XR + 9.87}]] {
    rect mcon [expr {$x - 0.085}] [expr {$YR + 0.8}] [expr {$x + 0.085}] [expr {$YR + 2.5}]
    rect metal1 [expr {$x - 0.145}] [expr {$YR + 0.7}] [expr {$x + 0.145}] [expr {$YR + 2.6}]
}
set xSCL [expr {$XR + 9.87}]
v12 $xSCL [expr {$YR + 1.1}]
m3 $xSCL [expr {$YR + 1.1}] [expr {$dev(XMRL,cy) - 0.6}]
v12 [sx XMRL 0] [expr {$dev(XMRL,cy) - 0.6}]
set xVDDl 15.0
v1 [expr {$XR + 0.74}] [expr {$YR + 2.2}]
m2 [expr {$XR + 0.74}] $xVDDl [expr {$YR + 2.2}]
v2 $xVDDl [expr {$YR + 2.2}]
foreach y [list $yCV $yDV] { v2 $xVDDl $y }
# its ring to XMCL's VSS strap
v1 9.0 $YR 1
vl metal2 9.0 $yLS $YR 0.13

# miller cap: 3 x 2 stacked units (m3 MIM 26.1 um, m4 MIM 25.9 um), a ring of dummies
# a generated cell with its bounding box's lower left at x y, mirrored about a vertical axis if m
proc gen {dev name x y m args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev $name {*}$args
    select cell $name
    if {$m} { sideways }
    move to [g5 $x]um [g5 $y]um
    select clear
}
# stacked pair: m3 MIM capm at (cx, cy) a x b, m4 MIM a - 0.2 on the side away from the m3 MIM's end
# contact; m 0: end contact east, m 1: west
proc stack {name cx cy a b m} {
    set a2 [expr {$a - 0.2}]; set b2 [expr {$b - 0.2}]
    if {!$m} {
        gen cap_mim_m3_1 ${name}a [expr {$cx - 0.2}] [expr {$cy - 0.2}] 0 w $a l $b ccov +45
        gen cap_mim_m3_2 ${name}b [expr {$cx - 3.2}] [expr {$cy - 0.405}] 1 w $a2 l $b2 ccov +45
    } else {
        gen cap_mim_m3_1 ${name}a [expr {$cx - 1.66}] [expr {$cy - 0.2}] 1 w $a l $b ccov +45
        gen cap_mim_m3_2 ${name}b [expr {$cx + 0.2 - 0.4}] [expr {$cy - 0.405}] 0 w $a2 l $b2 ccov +45
    }
}
set W 26.1
set Q 27.4
set cx0 29.0
set cx1 [expr {$cx0 + 32.9}]
set ax [expr {$cx0 + 29.5}]
set cy0 70.0
# units, by name, column and row: column 0 mirrored (end contacts west), column 1 as drawn
set units {1 0 0 2 1 0 3 0 1 4 1 1 5 0 2 6 1 2}
proc ucx {c} { global cx0 cx1; return [expr {$c ? $cx1 : $cx0}] }
proc ucy {r} { global cy0 Q; return [expr {$cy0 + $r * $Q}] }
foreach {n c r} $units { stack Xcc$n [ucx $c] [ucy $r] $W $W [expr {1 - $c}] }
set ytop [expr {$cy0 + 2 * $Q + $W}]
# out: bottom plates one metal3 sheet
rect metal3 [expr {$cx0 - 1.66}] [expr {$cy0 - 0.2}] [expr {$cx1 + $W + 1.66}] [expr {$ytop + 0.2}]
# out: end strips joined down each side, widened for the m5 vias
set xo0 [expr {$cx0 - 1.91}]
set xo1 [expr {$cx1 + $W + 1.91}]
foreach xo [list $xo0 $xo1] {
    rect metal4 [expr {$xo - 0.75}] [expr {$cy0 - 0.14}] [expr {$xo + 0.75}] [expr {$ytop + 0.14}]
}
# ccm: plates and m5 end contacts joined down the middle
rect metal4 [expr {$cx0 - 0.2}] [expr {$cy0 - 0.4}] [expr {$cx1 + $W + 0.2}] [expr {$ytop + 0.2}]
rect metal5 [expr {$ax - 1.8}] [expr {$cy0 - 0.405}] [expr {$ax + 1.8}] [expr {$ytop + 0.205}]
# out: each unit's m4 MIM top plate to its side strip, three via4s
foreach {n c r} $units {
    if {$c} { set xa [expr {$cx1 + $W - 11.995}]; set xb [expr {$xo1 + 0.8}]; set xv $xo1 } \
    else    { set xa [expr {$xo0 - 0.8}]; set xb [expr {$cx0 + 11.995}]; set xv $xo0 }
    foreach yv {4 13 22} {
        set y [expr {[ucy $r] + $yv}]
        rect metal5 $xa [expr {$y - 0.8}] $xb [expr {$y + 0.8}]
        sq via4 $xv $y 0.59
    }
}
# ccm down the middle to Rz; out down the left side to XMCL
set yRZ 59.3
rect metal4 [expr {$ax - 0.6}] [expr {$yRZ + 1.1}] [expr {$ax + 0.6}] [expr {$cy0 - 0.4}]
rect metal4 [expr {$xo0 - 0.75}] [expr {$yLO - 0.2}] [expr {$xo0 + 0.75}] [expr {$cy0 - 0.14}]
# dummies, every plate on VSS: metal4 and metal5 over the pair join them
set D 4.0
set nd 0
proc dummy {cx cy a b m} {
    global nd
    set n Xccdum$nd; incr nd
    stack $n $cx $cy $a $b $m
    set a2 [expr {$a - 0.2}]; set b2 [expr {$b - 0.2}]
    if {!$m} {
        rect metal4 [expr {$cx - 3.09}] [expr {$cy - 0.4}] [expr {$cx + $a + 1.64}] [expr {$cy + $b + 0.2}]
        rect metal5 [expr {$cx - 3.2}] [expr {$cy - 0.405}] [expr {$cx + $a2}] [expr {$cy + $b2 + 0.405}]
    } else {
        rect metal4 [expr {$cx - 1.64}] [expr {$cy - 0.4}] [expr {$cx + $a + 3.09}] [expr {$cy + $b + 0.2}]
        rect metal5 [expr {$cx + 0.2}] [expr {$cy - 0.405}] [expr {$cx + $a + 3.2}] [expr {$cy + $b2 + 0.405}]
    }
}
# top and bottom rows, inset: out and ccm leave at the corners and the middle
set Wd [expr {$W - 4.0}]
set cyt [expr {$ytop + 2.3}]
set cyb [expr {$cy0 - 2.3 - $D}]
foreach cy [list $cyt $cyb] {
    dummy [expr {$cx0 + 2.0}] $cy $Wd $D 1
    dummy [expr {$cx1 + 2.0}] $cy $Wd $D 0
}
# sides, joined into one slab a side
set xdl [expr {$cx0 - 4.7 - $D}]
set xdr [expr {$cx1 + $W + 4.7}]
for {set r 0} {$r < 3} {incr r} {
    set cy [expr {$cy0 + $r * $Q}]
    dummy $xdl $cy $D $W 0
    dummy $xdr $cy $D $W 1
}
rect metal4 [expr {$xdl - 3.09}] [expr {$cy0 - 0.4}] [expr {$xdl + $D + 1.64}] [expr {$ytop + 0.2}]
rect metal5 [expr {$xdl - 3.2}] [expr {$cy0 - 0.405}] [expr {$xdl + $D - 0.2}] [expr {$ytop + 0.205}]
rect metal4 [expr {$xdr - 1.64}] [expr {$cy0 - 0.4}] [expr {$xdr + $D + 3.09}] [expr {$ytop + 0.2}]
rect metal5 [expr {$xdr + 0.2}] [expr {$cy0 - 0.405}] [expr {$xdr + $D + 3.2}] [expr {$ytop + 0.205}]
# dummy bottom plates: one metal3 ring on VSS, joined to the top rail
set xl [expr {$xdl - 0.2}]
set xr [expr {$xdr + $D + 0.2}]
set yb [expr {$cyb - 0.2}]
set yt [expr {$cyt + $D + 0.2}]
rect metal3 $xl $yb [expr {$xdl + $D + 1.66}] $yt
rect metal3 [expr {$xdr - 1.66}] $yb $xr $yt
rect metal3 $xl $yb $xr [expr {$yb + $D + 0.4}]
rect metal3 $xl [expr {$yt - $D - 0.4}] $xr $yt
rect metal3 $xl $yt $xr [expr {$yt + 1.0}]

# Rz, laid flat under the array: CCM (left end) to X2 (right end), ring to VSS
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 XRZ l 14 viagl 100
set xRZ [expr {$ax - 1.91}]
select cell XRZ
clockwise 90
move to [g5 $xRZ]um [g5 $yRZ]um
select clear
set yRc [expr {$yRZ + 1.535}]
v123 $ax $yRc 1
set xRX [expr {$xRZ + 17.91}]
v1 $xRX $yRc 1
m2 $xX2 $xRX $yRc
v2 $xX2 $yRc
m3 $xX2 $yX2 $yRc
set yRg [expr {$yRZ + 2.805}]
v12 $xVSS $yRg 1
# VSS column: across the VDD rail on metal4
set yVj [expr {$yVDD + 1.4}]
m3 $xVSS $yVj [expr {$yb + 1.0}]
v3 $xVSS $yVj
v3 $xVSS $yVSS
m4 $xVSS $yVSS $yVj

# top rails; VDD up on metal4 across the VSS rail
set yVSSt [expr {$yt + 1.8}]
set yVDDt [expr {$yVSSt + 2.1}]
set HC [expr {$yVDDt + 0.8}]
rail VSS $yVSSt
rail VDD $yVDDt
m3 $xVDDl $yCV [expr {$yVSSt - 1.4}]
v3 $xVDDl [expr {$yVSSt - 1.4}]
m4 $xVDDl [expr {$yVSSt - 1.4}] $yVDDt
v3 $xVDDl $yVDDt
# VC: the right lane down from the top edge, jogged right above INN's via onto Cint's end contact
set yJ [expr {$YI + $CI + 6.5}]
rect metal4 [expr {$xo1 - 0.75}] [expr {$yJ - 0.75}] [expr {$xo1 + 0.75}] $HC
rect metal4 [expr {$xo1 - 0.75}] [expr {$yJ - 0.75}] [expr {$XI + 2.0}] [expr {$yJ + 0.75}]
rect metal4 [expr {$XI + 0.8}] [expr {$YI + $CI + 1.36}] [expr {$XI + 2.0}] [expr {$yJ + 0.75}]

# ports, labelled once in the top cell
proc pinlabel {name layer x y n} {
    box values [g5 [expr {$x - 0.1}]]um [g5 [expr {$y - 0.1}]]um [g5 [expr {$x + 0.1}]]um [g5 [expr {$y + 0.1}]]um
    label $name c $layer
    port make $n
}
pinlabel IN metal4 $xIN 0.5 1
pinlabel INN metal4 $xINN 0.5 2
pinlabel VREF metal3 0.5 [dict get $trk VREF] 3
pinlabel VC metal4 $xo1 [expr {$HC - 0.5}] 4
pinlabel BIASC metal3 0.5 [dict get $trk BIASC] 5
pinlabel PD metal3 0.5 [dict get $trk PD] 6
pinlabel VDD metal3 [expr {$WC / 2}] $yVDD 7
pinlabel VSS metal3 [expr {$WC / 2}] $yVSS 8
puts "CELL $WC $HC"

gds write ctia.gds
quit -noprompt
