file delete -force bias.mag
load bias -silent

source [file join [file dirname [info script]] common paint.tcl]
proc at {x y} { box values [g5 $x]um [g5 $y]um [g5 $x]um [g5 $y]um }

# pins {net x y horizontal} of a row, each taken up to the channel above it
set PINS {}
proc pin {net x y {h 0}} { lappend ::PINS [list $net [g5 $x] [g5 $y] $h] }

# mos: strips left to right (nf + 1 nets), gate, body; the generator's cell (botc 0) is
# nf (l + 0.29) + 1.14 wide and w + 1.26 (n) or 1.31 (p) high, strips 0.155 (n) or 0.18 (p) below
# its middle, gate pads 0.275 or 0.32 above the diffusion, the guard ring's metal1 on its top edge
set X 0
set ROWY 0
set ROWH 0
set SIZING 0
set LASTP 0
proc mos {name dev w l nf strips gate body} {
    global X ROWY ROWH SIZING LASTP
    set p [string match pfet* $dev]
    set pitch [expr {$l + 0.29}]
    set hw [expr {$nf * $pitch / 2.0 + 0.57}]
    set hh [expr {$w / 2.0 + ($p ? 0.655 : 0.63)}]
    set X [expr {$X + (($p || $LASTP) ? 1.9 : 1.5)}]
    set LASTP $p
    if {$SIZING} { set ROWH [expr {max($ROWH, 2 * $hh)}]; set X [expr {$X + 2 * $hw}]; return }
    set x0 $X
    set y0 [expr {$ROWY + $ROWH - 2 * $hh}]
    puts "DEV $name [g5 $x0] [g5 $y0] [g5 [expr {$x0 + 2 * $hw}]] [g5 [expr {$y0 + 2 * $hh}]]"
    at $x0 $y0
    magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf $nf topc 1 botc 0 viagt 100
    set X [expr {$x0 + 2 * $hw}]
    set cx [expr {$x0 + $hw}]
    set cy [expr {$y0 + $hh}]
    set dc [expr {$cy - ($p ? 0.18 : 0.155)}]
    set gy [expr {$dc + $w / 2.0 + ($p ? 0.32 : 0.275)}]
    set ry [expr {$cy + $hh}]
    set jog [expr {$nf == 1 && $l <= 0.5}]
    if {$jog} {
        foreach k {0 1} ex [list [expr {$x0 - 0.35}] [expr {$x0 + 2 * $hw + 0.35}]] {
            set sx [expr {$cx + ($k - 0.5) * $pitch}]
            rect metal1 [expr {min($sx, $ex) - 0.115}] [expr {$dc - 0.115}] [expr {max($sx, $ex) + 0.115}] [expr {$dc + 0.115}]
            pin [lindex $strips $k] $ex $dc 1
        }
        pin $gate $cx $gy 1
        pin $body [expr {$x0 + 0.29}] $ry 1
        return
    }
    for {set k 0} {$k <= $nf} {incr k} {
        pin [lindex $strips $k] [expr {$cx + ($k - $nf / 2.0) * $pitch}] $dc
    }
    set f1 [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set fn [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $pitch}]
    if {$nf > 1} {
        # gate pads joined
        set ph [expr {$l / 2.0 - 0.02}]
        rect metal1 [expr {$f1 - $ph}] [expr {$gy - 0.115}] [expr {$fn + $ph}] [expr {$gy + 0.115}]
        pin $gate $f1 $gy 1
        pin $body $fn $ry 1
    } elseif {$body eq [lindex $strips 0]} {
        pin $gate $cx $gy 1
        pin $body [expr {$cx - $pitch / 2.0}] $ry 1
    } else {
        pin $gate [expr {$cx - $l / 4.0}] $gy 1
        pin $body [expr {$cx + $l / 4.0}] $ry 1
    }
}

# channels: a metal3 track per net at a 0.7 pitch, metal2 stubs up from the pins
set CH 0
proc channel {y first last} {
    global PINS CH TRK SPAN NETCH
    incr CH
    set nets $first
    foreach p $PINS { set n [lindex $p 0]; if {[lsearch $nets $n] < 0 && [lsearch $last $n] < 0} { lappend nets $n } }
    foreach n $last { lappend nets $n }
    foreach n $nets {
        # the sheet above the last track: wide metal3 spacing
        if {[lsearch $last $n] >= 0} { set y [expr {$y + 0.1}] }
        set TRK($CH,$n) $y
        set SPAN($CH,$n) {}
        lappend NETCH($n) $CH
        set y [expr {$y + 0.7}]
    }
    foreach p $PINS {
        lassign $p net x py h
        foreach q $PINS {
            if {[lindex $q 0] ne $net && abs([lindex $q 1] - $x) < 0.45} { error "channel $CH: $net and [lindex $q 0] at x $x" }
        }
        set ty $TRK($CH,$net)
        v1 $x $py $h
        rect metal2 [expr {$x - 0.1}] $py [expr {$x + 0.1}] $ty
        v2 $x $ty
        lappend SPAN($CH,$net) $x
    }
    set PINS {}
    return [expr {$y - 0.7}]
}
proc devrow {body {mintop 0}} {
    global X ROWY ROWH SIZING LASTP XL
    set ROWH 0
    set SIZING 1; set X [expr {$XL - 1.5}]; set LASTP 0
    uplevel 1 $body
    set ROWY [expr {max($ROWY, $mintop - $ROWH)}]
    set SIZING 0; set X [expr {$XL - 1.5}]; set LASTP 0
    uplevel 1 $body
    puts "ROW y [g5 $ROWY] to [g5 [expr {$ROWY + $ROWH}]], x to [g5 $X]"
    return [expr {$ROWY + $ROWH}]
}
proc nextrow {top {first {}} {last {}}} {
    global ROWY
    set y [channel [expr {$top + 1.0}] $first $last]
    set ROWY [expr {$y + 1.3}]
}

# risers: metal4 verticals at x from ylo to yhi, a v3 on each of the net's tracks between
proc riser {net x ylo yhi {w 0.4}} {
    global TRK SPAN
    rect metal4 [expr {$x - $w / 2.0}] $ylo [expr {$x + $w / 2.0}] $yhi
    foreach k [array names TRK *,$net] {
        set ty $TRK($k)
        if {$ty >= $ylo - 0.01 && $ty <= $yhi + 0.01} {
            v3 $x $ty
            lappend SPAN($k) $x
        }
    }
}
proc trky {net {which end}} {
    global TRK NETCH
    return $TRK([lindex $NETCH($net) $which],$net)
}

# the cell
set W 102.0
# rails: VSS at the edge, VDD above it
set TRK(0,VSS) 0.8 ; set SPAN(0,VSS) [list 0.19 [expr {$W - 0.19}]] ; set NETCH(VSS) 0
set TRK(0,VDD) 2.8 ; set SPAN(0,VDD) [list 0.19 [expr {$W - 0.19}]] ; set NETCH(VDD) 0
rect metal3 0 0 $W 1.6
rect metal3 0 2.0 $W 3.6

# vref load, left: XR1 VREF to VR, XR2 VR to VSS, 1.41 x 26.3 each; bottom heads joined in metal1
set RY0 0.4
set rtop [expr {$RY0 + 31.59}]
foreach {name x0 top} {XR1 0.6 VREF XR2 4.64 VSS} {
    at $x0 $RY0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name l 26.3 viagt 100
    set rc($name) [expr {$x0 + 1.27}]
}
set yc [expr {$RY0 + 15.795}]
rect metal1 [expr {$rc(XR1) - 0.655}] [expr {$yc - 15.2}] [expr {$rc(XR2) + 0.655}] [expr {$yc - 14.2}]
set RPINS {}
foreach {name top} {XR1 VREF XR2 VSS} {
    lappend RPINS [list $top [g5 [expr {$rc($name) + 0.4}]] [g5 [expr {$yc + 14.15}]] 0]
    lappend RPINS [list VSS [g5 [expr {$rc($name) - 0.9}]] [g5 [expr {$yc + 15.795}]] 1]
}

set XL 8.7
set ROWY 4.6
# nmos mirror, units 4/8: diode units N in the middle, outputs B C F about them, dummies at the ends
proc nunit {name d} { mos $name nfet_01v8 4 8 1 [list VSS $d] [expr {$d eq "VSS" ? "VSS" : "NG"}] VSS }
set top [devrow {
    nunit DNA1 VSS; nunit XB1 BIASB; nunit XC1 BIASC; nunit XN0A NG
    nunit XN0B NG; nunit XF1 PG; nunit XB2 BIASB; nunit DNA2 VSS
}]
nextrow $top
set top [devrow {
    nunit DNB1 VSS; nunit XB3 BIASB; nunit XF2 PG; nunit XN0C NG
    nunit XN0D NG; nunit XC2 BIASC; nunit XB4 BIASB; nunit DNB2 VSS
}]
nextrow $top
# pd logic, reference switch, one-shot, filter
set top [devrow {
    mos XSI nfet_01v8 4 0.15 1 {IBIAS NG} PDB VSS
    mos XI1N nfet_01v8 0.42 0.15 1 {VSS PDB} PD VSS
    mos XI1P pfet_01v8 0.42 0.5 1 {VDD PDB} PD VDD
    mos XI2N nfet_01v8 0.42 0.15 1 {VSS PDD} PDB VSS
    mos XI2P pfet_01v8 0.84 0.15 1 {VDD PDD} PDB VDD
    mos XPDN nfet_01v8 0.42 0.15 1 {VSS NG} PDD VSS
    mos XPDV nfet_01v8 1 0.5 1 {VSS VREF} PDD VSS
    mos XPUP pfet_01v8 0.42 0.15 1 {VDD PG} PDB VDD
    mos XTDP pfet_01v8 0.42 0.15 1 {VDD TD} PDB VDD
    mos XTDN nfet_01v8 0.42 8 1 {VSS TD} NG VSS
    mos XI3N nfet_01v8 0.42 1 1 {VSS FSG} TD VSS
    mos XI3P pfet_01v8 0.42 1 1 {VDD FSG} TD VDD
    mos XI4N nfet_01v8 0.42 0.15 1 {VSS FS} FSG VSS
    mos XI4P pfet_01v8 0.84 0.15 1 {VDD FS} FSG VDD
    mos XFSN nfet_01v8 0.42 0.15 1 {PG PGF} FS VSS
    mos XFSP pfet_01v8_lvt 0.42 0.35 1 {PG PGF} FSG VDD
    mos XRF nfet_01v8_lvt 0.42 20 1 {PG PGF} VGF VSS
} [expr {$rtop + 0.3}]]
set PINS [concat $PINS $RPINS]
# PGF lowest, clear of the one-shot's tracks
nextrow $top {PGF VSS}
# i_r: the four 0.42/20 in series, one device of four fingers; XRR 32/1 as eight fingers of 4
set XL 1.0
set top [devrow {
    mos XIR pfet_01v8_lvt 0.42 20 4 {VGF IRA IRB IRC VDD} PG VDD
    mos XRR nfet_01v8_lvt 4 1 8 {VGF PG VGF PG VGF PG VGF PG VGF} VGF VSS
}]
nextrow $top
# pmos mirror, units 2/8: diodes A and B about the middle unit, outputs symmetric in each row,
# dummies at the ends
proc punit {name d} {
    mos $name pfet_01v8_lvt 2 8 1 [list VDD $d] [expr {$d eq "VDD" ? "VDD" : ($d eq "PG" ? "PG" : "PGF")}] VDD
}
set top [devrow {
    punit DPA1 VDD; punit XP1 VREF; punit XP2 VREF; punit XP0A PG; punit XP3 VREF
    punit XP0B PG; punit XP4 VREF; punit XP5 VREF; punit DPA2 VDD
}]
nextrow $top
# ct beside the second row
set CTX 0
set top [devrow {
    punit DPB1 VDD; punit XP6 VREF; punit XP7 VREF; punit XP8 VREF; punit XP9 VREF; punit DPB2 VDD
    set X [expr {$X + 2.0}]
    if {$SIZING} { set ROWH [expr {max($ROWH, 17.4)}]; set X [expr {$X + 17.4}] } else {
        at $X [expr {$ROWY + $ROWH - 17.4}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCT w 17 l 17 ccov 20
        set CTX [expr {$X + 9.43}]
        set CTY [expr {$ROWY + $ROWH - 8.7}]
        set X [expr {$X + 17.4}]
    }
}]
# VSS on the top track, joined to the array's bottom plates
nextrow $top {} VSS
set AY0 [expr {$TRK($CH,VSS) - 0.17}]

# vref bypass: eleven 30 um units in a 3 x 4 array on a 32 um pitch, CF (27.4 um) in the first
# slot; bottom plates one metal3 sheet on VSS, top plates joined in metal4 in each row gap; top
# contacts a fifth of the width (ccov 20), less metal4 over the bottom plate
set AX0 5.0
proc slotc {c r} { global AX0 AY0; return [list [expr {$AX0 + 16.0 + 32.0 * $c}] [expr {$AY0 + 0.8 + 16.0 + 32.0 * $r}]] }
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        lassign [slotc $c $r] x y
        if {$c == 0 && $r == 0} {
            at [expr {$x - 14.63}] [expr {$y - 13.9}]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCF w 27.4 l 27.4 ccov 20
            continue
        }
        at [expr {$x - 15.93}] [expr {$y - 15.2}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XM[expr {3 * $r + $c}] w 30 l 30 ccov 20
        set ylo [expr {$r == 0 ? $AY0 : $y - 16.0}]
        rect metal3 [expr {$x - 16.0}] $ylo [expr {$x + 16.0}] [expr {$y + 16.0}]
        # top plate to the row gaps above and below
        if {$r < 3} { rect metal4 [expr {$x - 2.73}] [expr {$y + 14.5}] [expr {$x + 1.27}] [expr {$y + 16.6}] }
        if {$r > 0} { rect metal4 [expr {$x - 2.73}] [expr {$y - 16.6}] [expr {$x + 1.27}] [expr {$y - 14.5}] }
    }
    if {$r < 3} {
        set yb [expr {[lindex [slotc 0 $r] 1] + 15.45}]
        set xe [expr {$r == 0 ? $W : [lindex [slotc 2 $r] 0] + 14.0}]
        rect metal4 [expr {$AX0 + 0.5}] $yb $xe [expr {$yb + 1.1}]
    }
}
set AYT [expr {$AY0 + 0.8 + 128.0}]
# top rails: VSS on the sheet, VDD at the edge
set H [expr {$AYT + 3.6}]
rect metal3 0 $AYT $W [expr {$AYT + 1.6}]
rect metal3 0 [expr {$AYT + 2.0}] $W $H
set TRK(9,VSS) [expr {$AYT + 0.8}] ; set SPAN(9,VSS) [list 0.19 [expr {$W - 0.19}]]
set TRK(9,VDD) [expr {$AYT + 2.8}] ; set SPAN(9,VDD) [list 0.19 [expr {$W - 0.19}]]

# risers; the ports' ends 0.6 wide
lassign [slotc 0 0] cfx cfy
lassign [slotc 1 0] m1x m1y
lassign [slotc 1 3] m4x m4y
riser VDD 4.2 [trky VDD 0] $TRK(9,VDD) 0.8
riser BIASB 0.75 [trky BIASB 0] $H 0.6
riser BIASC 2.4 [trky BIASC 0] $H 0.6
riser IBIAS 10.0 0 [trky IBIAS] 0.6
riser PD 12.0 0 [trky PD] 0.6
riser NG 14.0 [trky NG 0] [trky NG]
riser PG 16.0 [trky PG 0] [trky PG]
riser VGF 18.0 [trky VGF 0] [trky VGF]
# pgf up the right side, clear of fs and td
riser PGF 96.0 [trky PGF 0] [trky PGF]
riser PGF [expr {$cfx - 0.73}] [trky PGF] [expr {$cfy - 12.5}]
riser VDD [expr {$cfx + 14.37}] [trky VDD] [expr {$cfy - 12.5}]
riser VREF [expr {$m1x - 0.73}] 0 [expr {$m1y - 14.0}] 0.6
riser VSS [expr {$CTX + 9.17}] [trky VSS 0] [trky VSS]
riser TD [expr {$CTX - 0.73}] [trky TD 0] $CTY
# vref at the top edge
rect metal4 [expr {$m4x - 1.03}] [expr {$m4y + 14.0}] [expr {$m4x - 0.43}] $H

# tracks; BIASC out to the right edge, its end 0.6 wide
lappend SPAN(2,BIASC) [expr {$W - 0.19}]
rect metal3 [expr {$W - 1.5}] [expr {$TRK(2,BIASC) - 0.3}] $W [expr {$TRK(2,BIASC) + 0.3}]
foreach k [array names SPAN] {
    set xs $SPAN($k)
    if {[llength $xs] == 0} continue
    set a [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - 0.19)}]
    set b [expr {min($W, [tcl::mathfunc::max {*}$xs] + 0.19)}]
    if {$b - $a < 1.0} { set b [expr {$a + 1.0}] }
    set y $TRK($k)
    rect metal3 $a [expr {$y - 0.17}] $b [expr {$y + 0.17}]
}

# ports, labelled in the top cell
set n 0
proc portlabel {name layer x y} {
    global n
    at $x $y
    label $name c $layer
    port make [incr n]
}
portlabel IBIAS metal4 10.0 0.3
portlabel PD metal4 12.0 0.3
portlabel VREF metal4 [expr {$m1x - 0.73}] 0.3
portlabel BIASC metal4 2.4 [expr {$H - 0.3}]
portlabel BIASB metal4 0.75 [expr {$H - 0.3}]
portlabel VDD metal3 [expr {$W / 2.0}] 2.8
portlabel VSS metal3 [expr {$W / 2.0}] 0.8
puts "CELL $W x [g5 $H]"

gds write bias.gds
quit -noprompt
