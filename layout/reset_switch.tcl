file delete -force reset_switch.mag
load reset_switch -silent

source [file join [file dirname [info script]] common paint.tcl]
source [file join [file dirname [info script]] common tracks.tcl]

# one-finger devices, tops at yST; strips jogged out at mid height, gate pad on top (switches: at
# the bottom), body on the ring's top side; every pin up to a metal3 track of its net
set yST 7.0
set trk [dict create IN 9.455 VSS 10.2 VDD 10.9 RST 11.6 RSTB 12.3 RSTD 13.0 RSTE 13.7 VC 15.05]
set span [dict create]
# returns the gate pad's x and y; gate "" leaves it to the caller
proc fet {name type w l s g d b x0} {
    global yST
    set p [expr {$l + 0.29}]
    if {[string match pfet* $type]} { set hh [expr {$w / 2.0 + 0.83}]; set go 0.32 } \
    else { set hh [expr {$w / 2.0 + 0.785}]; set go 0.275 }
    set hw [expr {$p / 2.0 + 0.57}]
    set y0 [expr {$yST - 2 * $hh}]
    box values [g5 $x0]um [g5 $y0]um [g5 $x0]um [g5 $y0]um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 viagt 100
    set cx [expr {$x0 + $hw}]
    set cy [expr {$y0 + $hh}]
    set x1 [expr {$x0 + 2 * $hw}]
    foreach {sx net ex} [list [expr {$cx - $p / 2}] $s [expr {$x0 - 0.35}] [expr {$cx + $p / 2}] $d [expr {$x1 + 0.35}]] {
        hl metal1 $sx $ex $cy 0.115
        pin $net $ex $cy 1
    }
    set pt [expr {$cy + $w / 2.0 + $go}]
    set pb [expr {$cy - $w / 2.0 - $go}]
    if {$g ne ""} {
        pin $g $cx $pt 1
        rect metal1 [expr {$cx - 0.18}] [expr {$pb - 0.13}] [expr {$cx + 0.18}] [expr {$pb + 0.13}]
    } else {
        rect metal1 [expr {$cx - 0.18}] [expr {$pt - 0.13}] [expr {$cx + 0.18}] [expr {$pt + 0.13}]
    }
    pin $b [expr {$x0 + 0.15}] [expr {$y0 + 2 * $hh}] 1
    return [list $x1 $cx $pb]
}

# rails
set yVSS 0.8
set yVDD 2.9

# switches at the left, next to Cint: the dummy XMD (both ends IN), then XMS (IN, VC); their gates
# leave below on metal1, clear of IN's track
lassign [fet XMD nfet_01v8_lvt 0.42 0.15 IN "" IN VSS 1.0] x1 xgD ygD
lassign [fet XMS nfet_01v8_lvt 0.84 0.15 IN "" VC VSS [expr {$x1 + 1.3}]] x1 xgS ygS
set yE 4.2
set yD 4.7
set xE [expr {$x1 + 1.2}]
set xD [expr {$x1 + 1.8}]
vl metal1 $xgD $ygD $yE 0.13
hl metal1 $xgD $xE $yE 0.115
vl metal1 $xgS $ygS $yD 0.13
hl metal1 $xgS $xD $yD 0.115
pin RSTE $xE $yE 1
pin RSTD $xD $yD 1
# inverters RST -> RSTB -> RSTD -> RSTE
set x [expr {$xD + 1.3}]
foreach {n type w l s g d b} {
    XIN1 nfet_01v8 0.42 0.15 VSS RST RSTB VSS
    XIN2 nfet_01v8 0.42 0.15 VSS RSTB RSTD VSS
    XIN3 nfet_01v8 0.42 0.15 VSS RSTD RSTE VSS
} {
    set x [expr {[lindex [fet $n $type $w $l $s $g $d $b $x] 0] + 1.5}]
}
set x [expr {$x + 0.5}]
set xp $x
foreach {n type w l s g d b} {
    XIP1 pfet_01v8 0.84 1 VDD RST RSTB VDD
    XIP2 pfet_01v8 0.84 0.15 VDD RSTB RSTD VDD
    XIP3 pfet_01v8 0.84 0.15 VDD RSTD RSTE VDD
} {
    set xe [lindex [fet $n $type $w $l $s $g $d $b $x] 0]
    set x [expr {$xe + 1.5}]
}
set WC [g5 [expr {$xe + 2.8}]]
# one n-well under the three
rect nwell [expr {$xp - 0.265}] [expr {$yST - 2.5 - 0.265}] [expr {$xe + 0.265}] [expr {$yST + 0.265}]

# IN and VC out to the left edge on metal4, a VSS track between them
foreach net {IN VC VSS} { use $net 0.0 }
# RST to the bottom edge on metal4; VSS and VDD to the rails on metal2
set xR [expr {$xe + 1.6}]
use RST $xR
v3 $xR [dict get $trk RST]
vl metal4 $xR 0 [dict get $trk RST] 0.3
set xS [expr {$xe + 2.3}]
use VSS $xS
v2 $xS [dict get $trk VSS]
vl metal2 $xS $yVSS [dict get $trk VSS] 0.13
v2 $xS $yVSS
set xV [expr {$xe + 0.95}]
use VDD $xV
v2 $xV [dict get $trk VDD]
vl metal2 $xV $yVDD [dict get $trk VDD] 0.13
v2 $xV $yVDD
# tracks and rails
dict for {net sp} $span {
    lassign $sp a b
    hl metal3 [expr {max($a - 0.19, 0)}] [expr {$b + 0.19}] [dict get $trk $net] 0.17
}
hl metal3 0 $WC $yVSS 0.8
hl metal3 0 $WC $yVDD 0.8
foreach net {IN VC} h {0.5 0.3} {
    set y [dict get $trk $net]
    rect metal4 0 [expr {$y - $h}] 1.0 [expr {$y + $h}]
    v3 0.6 $y
}

proc pinlabel {name layer x y n} {
    box values [g5 [expr {$x - 0.1}]]um [g5 [expr {$y - 0.1}]]um [g5 [expr {$x + 0.1}]]um [g5 [expr {$y + 0.1}]]um
    label $name c $layer
    port make $n
}
pinlabel IN metal4 0.3 [dict get $trk IN] 1
pinlabel VC metal4 0.3 [dict get $trk VC] 2
pinlabel RST metal4 $xR 0.4 3
pinlabel VDD metal3 [expr {$WC / 2}] $yVDD 4
pinlabel VSS metal3 [expr {$WC / 2}] $yVSS 5
puts "CELL $WC [expr {[dict get $trk VC] + 0.3}]"

gds write reset_switch.gds
quit -noprompt
