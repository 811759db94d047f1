file delete -force eclipse.mag
load eclipse -silent

# paint, in um on the 5 nm grid
proc gs {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [gs $x0]um [gs $y0]um [gs $x1]um [gs $y1]um
    paint $layer
}
proc sq {layer x y hx {hy ""}} {
    if {$hy eq ""} { set hy $hx }
    rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}
# via1 with its metal1 long across (h) or along (v) the stub; via2; via3
proc via1 {x y o} {
    if {$o eq "h"} { sq metal1 $x $y 0.18 0.13 } else { sq metal1 $x $y 0.13 0.16 }
    sq metal2 $x $y 0.13 0.16
    sq via1 $x $y 0.13
}
proc via2 {x y} { sq metal2 $x $y 0.14 0.185 ; sq metal3 $x $y 0.165 0.17 ; sq via2 $x $y 0.14 }
proc via3 {x y} { sq metal3 $x $y 0.19 0.17 ; sq metal4 $x $y 0.2 ; sq via3 $x $y 0.16 }

# devices: one finger each, the generator's guard ring on the boundary; width l + 1.43,
# height w + 1.26 (nfet) or w + 1.31 (pfet); strips 0.57 in from the ring, gate pad on one side
proc isp {type} { return [string match pfet* $type] }
proc dsize {type w l} {
    if {[string match res* $type]} {
        # snake of w columns, l each
        return [list [expr {1.48 + ($w - 1)*0.83}] [expr {$l + 1.13}]]
    }
    return [list [expr {$l + 1.43}] [expr {$w + ([isp $type] ? 1.31 : 1.26)}]]
}
# rows: {align devices}; a device {name type w l slot left right gate gside sdir bside}
# gside/bside t or b (gate pad, body contact at the ring's left corner), sdir up or down
set PINS {}
proc pin {net x y dir via} { lappend ::PINS [list $net [gs $x] [gs $y] $dir $via $::ROW] }
# pins only, until DRAW
set DRAW 0
proc device {d x0 y0} {
    lassign $d name type w l slot left right gate gside sdir bside
    lassign [dsize $type $w $l] W H
    box values [gs $x0]um [gs $y0]um [gs $x0]um [gs $y0]um
    if {[string match res* $type]} {
        # a 0.35 um snake of w columns, both ends at the bottom (w even)
        if {$::DRAW} { magic::gencell sky130::sky130_fd_pr__$type $name l $l nx $w snake 1 }
        foreach x [list [expr {$x0 + 0.74}] [expr {$x0 + 0.74 + ($w - 1)*0.83}]] net [list $left $right] {
            set y [expr {$y0 + 1.645}]
            if {$::DRAW} {
                rect mcon [expr {$x-0.175}] [expr {$y-0.5}] [expr {$x+0.175}] [expr {$y+0.5}]
                rect metal1 [expr {$x-0.175}] [expr {$y-0.7}] [expr {$x+0.175}] [expr {$y+0.7}]
            }
            pin $net $x $y $sdir v
        }
    } else {
        set tc [expr {$gside eq "t"}]
        if {$::DRAW} { magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 topc $tc botc [expr {!$tc}] }
        set p [isp $type]
        set dy0 [expr {$tc ? 0.475 : ($p ? 0.835 : 0.785)}]
        set go [expr {$p ? 0.32 : 0.275}]
        set ym [expr {$y0 + $dy0 + $w/2.0}]
        pin $left [expr {$x0 + 0.57}] $ym $sdir v
        pin $right [expr {$x0 + $W - 0.57}] $ym $sdir v
        set gy [expr {$tc ? $y0 + $dy0 + $w + $go : $y0 + $dy0 - $go}]
        pin $gate [expr {$x0 + $W/2.0}] $gy [expr {$tc ? "up" : "down"}] h
    }
    # body: a contact at the ring's left corner
    set by [expr {$bside eq "t" ? $y0 + $H : $y0}]
    if {$::DRAW} { sq mcon $x0 $by 0.085 }
    pin [expr {[isp $type] ? "VDD" : "VSS"}] $x0 $by [expr {$bside eq "t" ? "up" : "down"}] h
}
proc dummy {name type w l {slot 0}} {
    set b [expr {[isp $type] ? "VDD" : "VSS"}]
    return [list $name $type $w $l $slot $b $b $b t up t]
}

# the circuit, rows from the bottom; slot is the gap before a device (0: rings abut)
set NL {nfet_01v8_lvt 2 1}
set PL {pfet_01v8_lvt 2 1}
proc u {name t left right gate {slot 0} {gside t} {sdir up} {bside t}} {
    return [list $name {*}$t $slot $left $right $gate $gside $sdir $bside]
}
set ROWS {}
# mirror XMLA/XMLB in 2/1 units A B B A, the second stage XMN2 as four more, two each side;
# right half mirrored
lappend ROWS [list t [list \
    [dummy DN1 {*}$NL] \
    [u XMN2a $NL VSS Y XB] [u XMN2b $NL VSS Y XB] \
    [u XMLAa $NL VSS XA XA] [u XMLBa $NL VSS XB XA] [u XMLBb $NL XB VSS XA] [u XMLAb $NL XA VSS XA] \
    [u XMN2c $NL Y VSS XB] [u XMN2d $NL Y VSS XB] \
    [dummy DN2 {*}$NL]]]
# tail XMT, pair XMA/XMB in 2/1 units A B B A between dummies, second-stage load XMP2
lappend ROWS [list t [list \
    [u XMT {pfet_01v8_lvt 4 4} VDD TL BIASC] \
    [dummy DP1 {*}$PL 0.8] \
    [u XMAa $PL TL XA VC] [u XMBa $PL TB XB VREF] [u XMBb $PL XB TB VREF] [u XMAb $PL XA TL VC] \
    [dummy DP2 {*}$PL] \
    [u XMP2 {pfet_01v8_lvt 4 4} Y VDD BIASC 0.8]]]
# RB, 28 columns; extracted n (l + 0.13) - 4.29 = 79.43 um
lappend ROWS [list b [list [list XRB res_high_po_0p35 28 2.86 0 TL TB {} b down b]]]
# latch and gates: nmos, gates up, strips down
set N42 {nfet_01v8 0.42 0.15}
set N84 {nfet_01v8 0.84 0.15}
proc ln {name t left right gate {slot 0}} { return [u $name $t $left $right $gate $slot t down b] }
lappend ROWS [list t [list \
    [ln XMYP $N42 Y VSS PD] [ln XSETN $N42 VSS SET Y] [ln XBN1 $N42 VSS QB SET] \
    [ln XBN2 $N42 QB VSS Q] [ln XQN3 $N42 VSS Q QB] [ln XQN2 $N42 Q VSS PD] \
    [ln XQN1 $N42 VSS Q RST] [ln XQNN $N42 QN VSS Q] [ln XG1IN $N42 SH1RG VSS G1B] \
    [ln XG2IN $N42 VSS SH2RG G2B] \
    [ln XG1N2 $N84 VSS G1M QN 0.8] [ln XG1N1 $N84 G1M G1B SH1R] \
    [ln XG2N1 $N84 G2B G2M SH2R] [ln XG2N2 $N84 G2M VSS QN]]]
# pmos, gates down, strips up
set P84 {pfet_01v8 0.84 0.15}
set P84L {pfet_01v8 0.84 1}
proc lp {name t left right gate} { return [u $name $t $left $right $gate 0 b up t] }
lappend ROWS [list b [list \
    [lp XSETP $P84 VDD SET Y] [lp XBP1 $P84 VDD BP1 SET] [lp XBP2 $P84 BP1 QB Q] \
    [lp XQP3 $P84 Q QP2 QB] [lp XQP2 $P84L QP2 QP1 PD] [lp XQP1 $P84L QP1 VDD RST] \
    [lp XQNP $P84 VDD QN Q] [lp XG1IP $P84 SH1RG VDD G1B] [lp XG1P2 $P84 VDD G1B QN] \
    [lp XG1P1 $P84L G1B VDD SH1R] [lp XG2P1 $P84L VDD G2B SH2R] [lp XG2P2 $P84 G2B VDD QN] \
    [lp XG2IP $P84 VDD SH2RG G2B]]]

set BOTTOM {VC VREF BIASC PD RST SH1R SH2R}
set TOP {SH1RG SH2RG}
set ORDER {VC VREF RST SH1R SH2R SH1RG SH2RG BIASC PD VDD VSS}

# x: devices left to right, rings abutting unless a slot says otherwise
set XM 0.8
set NR [llength $ROWS]
set CW 0
for {set r 0} {$r < $NR} {incr r} {
    set x $XM ; set RH($r) 0 ; set RX($r) {}
    foreach d [lindex $ROWS $r 1] {
        lassign $d name type w l slot
        lassign [dsize $type $w $l] W H
        set x [expr {$x + $slot}]
        lappend RX($r) $x
        set x [expr {$x + $W}]
        if {$H > $RH($r)} { set RH($r) $H }
    }
    set RE($r) $x
    if {$x > $CW} { set CW $x }
}
set CW [gs [expr {$CW + $XM}]]
proc placerow {r ry} {
    global ROWS RX RH
    set ::ROW $r
    foreach d [lindex $ROWS $r 1] x0 $RX($r) {
        lassign $d name type w l
        lassign [dsize $type $w $l] W H
        set y0 [expr {[lindex $ROWS $r 0] eq "t" ? $ry + $RH($r) - $H : $ry}]
        device $d $x0 $y0
    }
}
for {set r 0} {$r < $NR} {incr r} { placerow $r 0 }

# channels: gap g lies under row g; its lower tracks take row g-1's pins going up, its upper
# tracks row g's pins going down, so that no stub crosses another
proc key {p} {
    lassign $p net x y dir via r
    return [expr {$dir eq "up" ? "[expr {$r + 1}] lo" : "$r hi"}]
}
set KEYS {}
set NETK {} ; set NETX {} ; set VX {} ; set TN {} ; set SPAN {} ; set NT {} ; set TY {}
foreach p $PINS {
    set k [key $p] ; set net [lindex $p 0]
    if {[lsearch -exact $KEYS $k] < 0} { lappend KEYS $k }
    dict lappend NETX $net [lindex $p 1]
    if {![dict exists $NETK $net] || [lsearch -exact [dict get $NETK $net] $k] < 0} { dict lappend NETK $net $k }
}

# risers: metal4, one a net, for nets on two tracks, ports and supplies; 1.5 apart near the
# top and bottom edges, where the ports end
set RISERS {}
proc rrange {net} {
    set gs [lmap k [dict get $::NETK $net] {lindex $k 0}]
    set lo [tcl::mathfunc::min {*}$gs] ; set hi [tcl::mathfunc::max {*}$gs]
    if {[lsearch $::BOTTOM $net] >= 0} { set lo -2 }
    if {$net in {VDD VSS}} { set lo -1 }
    if {[lsearch $::TOP $net] >= 0} { set hi 99 }
    return [list $lo $hi]
}
set want {}
dict for {net ks} $NETK {
    if {[llength $ks] > 1 || $net in [concat $BOTTOM $TOP VDD VSS]} { lappend want $net }
}
proc pref {net} {
    set xs [lsort -real [dict get $::NETX $net]]
    return [lindex $xs [expr {[llength $xs] / 2}]]
}
set want [lsort -command {apply {{a b} {
    set ra [rrange $a] ; set rb [rrange $b]
    set pa [expr {[lindex $ra 0] < 0 || [lindex $ra 1] > 90}] ; set pb [expr {[lindex $rb 0] < 0 || [lindex $rb 1] > 90}]
    if {$pa != $pb} { return [expr {$pb - $pa}] }
    set d [expr {[pref $a] - [pref $b]}]
    return [expr {$d < 0 ? -1 : ($d > 0 ? 1 : [string compare $a $b])}]
}}} $want]
foreach net $want {
    lassign [rrange $net] lo hi
    set p0 [expr {round([pref $net] * 2) / 2.0}]
    set found 0
    for {set i 0} {$i < 200 && !$found} {incr i} {
        set x [expr {$p0 + (($i % 2) ? 1 : -1) * (($i + 1) / 2) * 0.5}]
        if {$x < $XM || $x > $CW - $XM} continue
        set ok 1
        foreach q $RISERS {
            lassign $q qn qx qlo qhi
            if {$lo > $qhi || $qlo > $hi} continue
            set need [expr {($lo <= 0 && $qlo <= 0) || ($hi >= $::NR && $qhi >= $::NR) ? 1.5 : 1.0}]
            if {abs($x - $qx) < $need - 1e-6} { set ok 0 ; break }
        }
        if {$ok} { set found 1 ; lappend RISERS [list $net $x $lo $hi] ; dict set VX $net $x }
    }
    if {!$found} { error "no room for the riser of $net" }
}

# tracks: a net's span over its pins and its riser, packed left to right into metal3 tracks
foreach k $KEYS {
    set spans {}
    dict for {net ks} $NETK {
        if {[lsearch -exact $ks $k] < 0} continue
        set xs {}
        foreach p $PINS { if {[lindex $p 0] eq $net && [key $p] eq $k} { lappend xs [lindex $p 1] } }
        if {[dict exists $VX $net]} { lappend xs [dict get $VX $net] }
        # at least 0.8 long: metal3's minimum area
        set a [tcl::mathfunc::min {*}$xs] ; set b [tcl::mathfunc::max {*}$xs]
        set e [expr {max(0.2, 0.4 - ($b - $a) / 2.0)}]
        lappend spans [list $net [expr {$a - $e}] [expr {$b + $e}]]
    }
    set ends {}
    foreach s [lsort -real -index 1 $spans] {
        lassign $s net a b
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.4 > $a} { incr t }
        if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
        dict set TN $k $net $t
        dict set SPAN $k $net [list $a $b]
    }
    dict set NT $k [llength $ends]
}

# y: supply rails, then each gap and row
set P 0.7
set M 0.8
set RAIL {VSS {0 1.6} VDD {1.9 3.5}}
set y 3.5
for {set g 0} {$g <= $NR} {incr g} {
    set nlo [expr {[dict exists $NT "$g lo"] ? [dict get $NT "$g lo"] : 0}]
    set nhi [expr {[dict exists $NT "$g hi"] ? [dict get $NT "$g hi"] : 0}]
    if {$nlo + $nhi == 0} {
        set y [expr {$y + 1.0}]
    } else {
        set y0 [expr {$y + $M}]
        dict for {k nets} $TN {
            lassign $k kg kh
            if {$kg != $g} continue
            dict for {net t} $nets {
                dict set TY $k $net [gs [expr {$y0 + ($kh eq "lo" ? $t : $nlo + $t) * $P}]]
            }
        }
        set y [expr {$y0 + ($nlo + $nhi - 1) * $P + $M}]
    }
    if {$g < $NR} {
        set RY($g) [gs $y]
        set y [expr {$y + $RH($g)}]
    }
}
set CH [gs $y]

# drawing
set DRAW 1
set PINS {}
for {set r 0} {$r < $NR} {incr r} {
    placerow $r $RY($r)
    if {[string match pfet* [lindex $ROWS $r 1 0 1]]} {
        # one n-well over the row
        rect nwell [expr {[lindex $RX($r) 0] - 0.265}] [expr {$RY($r) - 0.265}] [expr {$RE($r) + 0.265}] [expr {$RY($r) + $RH($r) + 0.265}]
    }
}
foreach p $PINS {
    lassign $p net x py dir via
    set ty [dict get $TY [key $p] $net]
    via1 $x $py $via
    rect metal2 [expr {$x-0.1}] [expr {min($py,$ty)}] [expr {$x+0.1}] [expr {max($py,$ty)}]
    via2 $x $ty
}
dict for {k nets} $SPAN {
    dict for {net ab} $nets {
        lassign $ab a b
        set ty [dict get $TY $k $net]
        rect metal3 $a [expr {$ty-0.17}] $b [expr {$ty+0.17}]
    }
}
dict for {net r} $RAIL {
    lassign $r a b
    rect metal3 0 $a $CW $b
}
foreach q $RISERS {
    lassign $q net x lo hi
    set ys {}
    dict for {k nets} $TY { if {[dict exists $nets $net]} { lappend ys [dict get $nets $net] } }
    if {[dict exists $RAIL $net]} {
        lassign [dict get $RAIL $net] a b
        lappend ys [expr {($a + $b) / 2.0}]
    }
    foreach ty $ys { via3 $x $ty }
    set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] ; set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set hw 0.2
    if {$lo == -2} { set ya 0 ; set hw 0.25 }
    if {$hi == 99} { set yb $CH ; set hw 0.25 }
    rect metal4 [expr {$x-$hw}] $ya [expr {$x+$hw}] $yb
}

# ports: the metal4 ends on the edges, the rails
set n 0
foreach net $ORDER {
    incr n
    if {[dict exists $RAIL $net]} {
        lassign [dict get $RAIL $net] a b
        box values 0um [gs $a]um [gs $CW]um [gs $b]um
        label $net c metal3
        puts "PORT $net rail metal3 x 0 to $CW y $a to $b"
    } else {
        set x [dict get $VX $net]
        if {[lsearch $TOP $net] >= 0} { set ya [expr {$CH - 0.5}] ; set yb $CH ; set e top } else { set ya 0 ; set yb 0.5 ; set e bottom }
        box values [gs [expr {$x-0.25}]]um [gs $ya]um [gs [expr {$x+0.25}]]um [gs $yb]um
        label $net c metal4
        puts "PORT $net $e metal4 x [gs $x] width 0.5"
    }
    port make $n
}
puts "CELL eclipse width $CW height $CH"
gds write eclipse.gds
quit -noprompt
