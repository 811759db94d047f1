# drawing primitives
set G 0.005
proc gsnap {v} { global G; return [expr {round($v / $G) * $G}] }
# the cursor box, in um
proc setbox {x0 y0 x1 y1} {
    box values [gsnap $x0]um [gsnap $y0]um [gsnap $x1]um [gsnap $y1]um
}
proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}
# via1 (metal1-metal2), via2 (metal2-metal3), via3 (metal3-metal4), centred on x y
proc via1 {x y {horiz 0}} {
    if {$horiz} {
        rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    } else {
        rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    }
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.165}] [expr {$y-0.17}] [expr {$x+0.165}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.19}] [expr {$y-0.17}] [expr {$x+0.19}] [expr {$y+0.17}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# pins and channels
# metal2 stubs 0.2 wide, metal3 tracks 0.34 at a 0.7 pitch, metal4 verticals 0.4 at 1.0
proc pin {net x y {horiz 0}} {
    global PINS
    lappend PINS [list $net [gsnap $x] [gsnap $y] $horiz]
}

# devices
# generator margins: MOS half width nf*(l+0.29)/2 + 0.57 (native +0.1), half height w/2 + 0.83
# (pfet), 0.785 (nfet), 0.965 (native); gate pad 0.32 (pfet) or 0.275 (nfet) above the diffusion
set X 0
set ROWY 0
set ROWH 0
proc kit {type} {
    return sky130::sky130_fd_pr__$type
}
proc place {name type x0 y0 hw hh params} {
    # placement report in the log
    puts "DEV $name $type [gsnap $x0] [gsnap $y0] [gsnap [expr {$x0+2*$hw}]] [gsnap [expr {$y0+2*$hh}]]"
    setbox $x0 $y0 $x0 $y0
    eval magic::gencell [kit $type] $name $params
}
# mos: nf+1 strip nets left to right; gates one net or nf nets
proc mos {name type w l nf strips gates body} {
    global X ROWY ROWH
    set pitch [expr {$l + 0.29}]
    set hw [expr {$nf*$pitch/2.0 + 0.57}]
    if {[string match *nvt* $type]} { set hw [expr {$hw + 0.1}] ; set hh [expr {$w/2.0 + 0.965}] ; set goff 0.275
    } elseif {[string match pfet* $type]} { set hh [expr {$w/2.0 + 0.83}] ; set goff 0.32
    } else { set hh [expr {$w/2.0 + 0.785}] ; set goff 0.275 }
    if {[sizing $hh]} return
    set x0 $X ; set y0 [expr {$ROWY + $ROWH - 2*$hh}]
    place $name $type $x0 $y0 $hw $hh [list w $w l $l nf $nf viagt 100]
    set cx [expr {$x0 + $hw}] ; set cy [expr {$y0 + $hh}]
    set gy [expr {$cy + $w/2.0 + $goff}]
    set ry [expr {$y0 + 2*$hh}]
    set jog [expr {$l < 0.5}]
    if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] ; set bar 1 } else { set bar 0 }
    set ph [expr {max($l/2.0 - 0.02, 0.145)}]
    # short channels: bottom gate pads widened to metal1's minimum area
    if {$l < 0.5} {
        for {set j 1} {$j <= $nf} {incr j} {
            set gx [expr {$cx + ($j - 0.5 - $nf/2.0)*$pitch}]
            set by [expr {$cy - $w/2.0 - $goff}]
            rect metal1 [expr {$gx-0.18}] [expr {$by-0.13}] [expr {$gx+0.18}] [expr {$by+0.13}]
        }
    }
    if {$bar && $nf > 1} {
        set xa [expr {$cx + (0.5 - $nf/2.0)*$pitch - $ph}]
        set xb [expr {$cx + ($nf - 0.5 - $nf/2.0)*$pitch + $ph}]
        rect metal1 $xa [expr {$gy-0.115}] $xb [expr {$gy+0.115}]
    }
    # strips: via at mid height, jogged out on short channels
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx + ($k - $nf/2.0)*$pitch}]
        set net [lindex $strips $k]
        if {$jog} {
            set ex [expr {$k == 0 ? $x0 - 0.35 : $x0 + 2*$hw + 0.35}]
            rect metal1 [expr {min($sx,$ex)-0.13}] [expr {$cy-0.115}] [expr {max($sx,$ex)+0.13}] [expr {$cy+0.115}]
            pin $net $ex $cy 1
        } else {
            pin $net $sx $cy
        }
    }
    # diode fingers bridged in metal1
    set done {}
    for {set j 1} {$j <= $nf} {incr j} {
        set gx [expr {$cx + ($j - 0.5 - $nf/2.0)*$pitch}]
        set net [lindex $gates [expr {$j-1}]]
        set sl [lindex $strips [expr {$j-1}]] ; set sr [lindex $strips $j]
        if {$net eq $sl || $net eq $sr} {
            set sx [expr {$net eq $sr ? $gx + $pitch/2.0 : $gx - $pitch/2.0}]
            rect metal1 [expr {min($gx,$sx) - ($net eq $sr ? 0 : 0.115)}] [expr {$cy + $w/2.0 - 0.1}] \
                [expr {max($gx,$sx) + ($net eq $sr ? 0.115 : 0)}] [expr {$gy+0.115}]
            lappend done $net
            continue
        }
        if {$bar && $j > 1} continue
        if {$bar && [lsearch $done $net] >= 0} continue
        # inner fingers on one gate net: pads joined, one stub
        if {$j > 1 && $net eq [lindex $gates [expr {$j-2}]]} {
            rect metal1 [expr {$gx - $pitch - $ph}] [expr {$gy-0.115}] [expr {$gx + $ph}] [expr {$gy+0.115}]
            continue
        }
        pin $net $gx $gy 1
    }
    # body: via on the guard ring's top side
    if {!$jog && [lindex $strips 0] eq $body} {
        pin $body [expr {$cx - $nf/2.0*$pitch}] $ry 1
    } else {
        pin $body [expr {$x0 + 0.15}] $ry 1
    }
    # n-wells 1.27 apart
    set X [expr {$x0 + 2*$hw + ([string match pfet* $type] ? 1.9 : 1.5)}]
}
# res: one straight 0.35 um poly resistor, bottom end jogged right
# reschain: the generator's snake of n columns, extracted as n (l + 0.13) - 4.29 um
proc res {name l netbot nettop} {
    global X ROWY ROWH
    set hw 0.74 ; set hh [expr {$l/2.0 + 2.645}]
    if {[sizing $hh]} return
    set x0 $X ; set y0 [expr {$ROWY + $ROWH - 2*$hh}]
    place $name res_high_po_0p35 $x0 $y0 $hw $hh [list l $l viagt 100]
    set cx [expr {$x0 + $hw}] ; set cy [expr {$y0 + $hh}]
    set yt [expr {$cy + $l/2.0 + 1.0}] ; set yb [expr {$cy - $l/2.0 - 1.0}]
    set ex [expr {$x0 + 2*$hw + 0.35}]
    rect metal1 [expr {$cx-0.125}] [expr {$yb-0.4}] [expr {$ex+0.13}] [expr {$yb+0.4}]
    pin $netbot $ex $yb
    pin $nettop $cx $yt
    pin VSS [expr {$x0 + 0.15}] [expr {$y0 + 2*$hh}] 1
    set X [expr {$x0 + 2*$hw + 1.5}]
}
proc reschain {name l n neta netb} {
    global X ROWY ROWH
    set ls [expr {round(100*(($l + 4.29)/$n - 0.13))/100.0}]
    set hw [expr {0.74 + ($n-1)*0.415}] ; set hh [expr {$ls/2.0 + 0.565}]
    if {[sizing $hh]} return
    set x0 $X ; set y0 [expr {$ROWY + $ROWH - 2*$hh}]
    place $name res_high_po_0p35 $x0 $y0 $hw $hh [list l $ls nx $n snake 1 viagt 100]
    set cx [expr {$x0 + $hw}] ; set cy [expr {$y0 + $hh}]
    set xa [expr {$cx - ($n-1)*0.415}] ; set xb [expr {$cx + ($n-1)*0.415}]
    set ya [expr {$cy - $ls/2.0 + 1.08}]
    set yb [expr {$n % 2 ? $cy + $ls/2.0 - 1.08 : $ya}]
    foreach {x y net} [list $xa $ya $neta $xb $yb $netb] {
        rect mcon [expr {$x-0.175}] [expr {$y-0.5}] [expr {$x+0.175}] [expr {$y+0.5}]
        rect metal1 [expr {$x-0.175}] [expr {$y-0.7}] [expr {$x+0.175}] [expr {$y+0.7}]
        pin $net $x $y
    }
    pin VSS [expr {$x0 + 0.15}] [expr {$y0 + 2*$hh}] 1
    set X [expr {$x0 + 2*$hw + 1.5}]
}

# rows, channels, verticals
# a row is read twice: its height, then placed top-aligned so that every stub is short
set SIZING 0
proc sizing {hh} {
    global SIZING ROWH
    if {$SIZING} {
        if {2*$hh > $ROWH} { set ROWH [expr {2*$hh}] }
        return 1
    }
    return 0
}
# start_cell, a devrow for each row from the bottom, risers, finish_cell
set CH 0
proc start_cell {name bus} {
    global PINS TRACKS CH ROWY BUS NETCH SPAN
    load $name -silent
    set BUS $bus
    set PINS {}
    array unset TRACKS ; array unset NETCH ; array unset SPAN
    set CH 0
    # channel 0: the bus
    set y 0.5
    foreach net $bus {
        set TRACKS(0,$net) $y
        lappend NETCH($net) 0
        set y [expr {$y + 0.7}]
    }
    set ROWY [expr {$y + 1.5}]
}
proc finish_cell {width} {
    global BUS TRACKS
    foreach net $BUS {
        set y $TRACKS(0,$net)
        rect metal3 0 [expr {$y-0.17}] $width [expr {$y+0.17}]
    }
}
proc devrow {body} {
    global PINS ROWY ROWH X CH TRACKS NETCH XMARGIN XMAX
    set PINS {}
    set ROWH 0
    set ::SIZING 1
    uplevel 1 $body
    set ::SIZING 0
    set X $XMARGIN
    uplevel 1 $body
    if {$X > $XMAX} { set XMAX $X }
    incr CH
    # one track per net in order of use; INN and INP first, side by side (bootstrapped coupling)
    set y [expr {$ROWY + $ROWH + 1.0}]
    set span [dict create]
    foreach net {INN INP} {
        if {[lsearch -index 0 $PINS $net] >= 0} {
            set TRACKS($CH,$net) $y
            lappend NETCH($net) $CH
            set y [expr {$y + 0.7}]
        }
    }
    foreach p $PINS {
        lassign $p net x py horiz
        if {![info exists TRACKS($CH,$net)]} {
            set TRACKS($CH,$net) $y
            lappend NETCH($net) $CH
            set y [expr {$y + 0.7}]
        }
        set ty $TRACKS($CH,$net)
        via1 $x $py $horiz
        rect metal2 [expr {$x-0.1}] $py [expr {$x+0.1}] $ty
        via2 $x $ty
        dict lappend span $net $x
    }
    dict for {net xs} $span { set ::SPAN($CH,$net) $xs }
    set ROWY [expr {$y + 1.3}]
    return
}
# risers: a metal4 vertical for each net on more than one channel or in tops
proc risers {fixed x0 tops} {
    global TRACKS NETCH SPAN BUS VX
    array unset VX
    set x $x0
    set used [dict values $fixed]
    foreach net [lsort [array names NETCH]] {
        set chs $NETCH($net)
        set extra [dict exists $tops $net]
        if {[llength $chs] < 2 && !$extra} {
            # one channel: the track alone
            set c [lindex $chs 0]
            if {$c > 0} {
                set xs $SPAN($c,$net)
                set ty $TRACKS($c,$net)
                rect metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.19}] [expr {$ty-0.17}] [expr {[tcl::mathfunc::max {*}$xs]+0.19}] [expr {$ty+0.17}]
            }
            continue
        }
        if {[dict exists $fixed $net]} {
            set vx [dict get $fixed $net]
        } else {
            while {1} {
                set ok 1
                foreach u $used { if {abs($u - $x) < 0.99} { set ok 0 } }
                # 2 um clear of the input verticals (input capacitance)
                foreach n {INN INP} {
                    if {[dict exists $fixed $n] && abs([dict get $fixed $n] - $x) < 1.99} { set ok 0 }
                }
                if {$ok} break
                set x [expr {$x + 1.0}]
            }
            set vx $x ; lappend used $x ; set x [expr {$x + 1.0}]
        }
        set VX($net) $vx
        set ylo 1e9 ; set yhi -1e9
        foreach c $chs {
            set ty $TRACKS($c,$net)
            if {$ty < $ylo} { set ylo $ty } ; if {$ty > $yhi} { set yhi $ty }
            if {$c > 0} {
                set xs [concat $SPAN($c,$net) $vx]
                rect metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.19}] [expr {$ty-0.17}] [expr {[tcl::mathfunc::max {*}$xs]+0.19}] [expr {$ty+0.17}]
            }
            via3 $vx $ty
        }
        if {$extra} { set yhi [dict get $tops $net] }
        rect metal4 [expr {$vx-0.2}] [expr {$ylo-0.2}] [expr {$vx+0.2}] $yhi
    }
}

# the cells
set BUSNETS {VSS VDD BIASB VCP VCN VABP VABN VSW VBT PDB PDI}
set XMARGIN 2.0

# buffer_pair_amp
set XMAX 0
start_cell buffer_pair_amp $BUSNETS
devrow {
    # bottom mirror XB1/XB2: 2 x 8 um units, ABBA, end dummies
    mos DB1 nfet_01v8_lvt 8 1 1 {VSS VSS} VSS VSS
    mos B1a nfet_01v8_lvt 8 1 2 {SB1 BL SB1} DL VSS
    mos B2a nfet_01v8_lvt 8 1 2 {SB2 BR SB2} DL VSS
    mos B2b nfet_01v8_lvt 8 1 2 {SB2 BR SB2} DL VSS
    mos B1b nfet_01v8_lvt 8 1 2 {SB1 BL SB1} DL VSS
    mos DB2 nfet_01v8_lvt 8 1 1 {VSS VSS} VSS VSS
    # degeneration resistors
    res RB1 3.84 VSS SB1
    res RB2 3.84 VSS SB2
    # output nmos and power-down pulls
    mos ON nfet_01v8_lvt 6 1 2 {VSS OUT VSS} B VSS
    mos XO nfet_01v8 4 0.15 1 {VSS OUT} PDI VSS
    mos XB nfet_01v8 1 0.15 1 {VSS B} PDI VSS
}
devrow {
    # native pair XN1/XN2: 4 fingers ABBA, shared source, end dummies; under the pmos pair
    # (x 9.08) for short input wires
    mos DN1 nfet_03v3_nvt 1 0.9 1 {VSS VSS} VSS VSS
    mos NP nfet_03v3_nvt 1 0.9 4 {TL VTN TR VTN TL} {INN INP INP INN} VSS
    mos DN2 nfet_03v3_nvt 1 0.9 1 {VSS VSS} VSS VSS
    # switch mirror XSD/XTN: 8 fingers AABBBBAA, end dummies
    mos DS1 nfet_01v8_lvt 2 1 1 {VSS VSS} VSS VSS
    mos SDTN nfet_01v8_lvt 2 1 8 {VSS NSW VSS VTN VSS VTN VSS NSW VSS} NSW VSS
    mos DS2 nfet_01v8_lvt 2 1 1 {VSS VSS} VSS VSS
    # nmos cascodes XC3/XC4 and class-AB nmos
    mos C3 nfet_01v8_lvt 8 0.5 2 {BL DL BL} VCN VSS
    mos C4 nfet_01v8_lvt 8 0.5 2 {BR B BR} VCN VSS
    mos ABN nfet_01v8_lvt 4 0.5 1 {B A} VABN VSS
}
devrow {
    # pmos pair XP1/XP2: 4 fingers ABBA, shared source, body VT, end dummies; at x 9.08
    set X 3.1
    mos DP1 pfet_01v8_lvt 5 0.5 1 {VDD VDD} VDD VDD
    mos PP pfet_01v8_lvt 5 0.5 4 {BL VT BR VT BL} {INN INP INP INN} VT
    mos DP2 pfet_01v8_lvt 5 0.5 1 {VDD VDD} VDD VDD
    # tail XTP and its resistor
    mos TP pfet_01v8_lvt 10 1 6 {STP VT STP VT STP VT STP} BIASB VDD
    res RTP 1.87 STP VDD
    # current switch XS1 + XS2, one 2-finger device
    mos S pfet_01v8_lvt 3 0.5 2 {VT NSW VT} VSW VT
    # class-AB pmos XABP and A's power-down pull
    mos ABP pfet_01v8_lvt 4 0.5 2 {A B A} VABP VDD
    mos XA pfet_01v8_lvt 1 0.35 1 {VDD A} PDB VDD
}
devrow {
    # top sources XT1/XT2: 2 x 7.5 um units, ABBA, end dummies
    mos DT1 pfet_01v8_lvt 7.5 1 1 {VDD VDD} VDD VDD
    mos T1a pfet_01v8_lvt 7.5 1 2 {ST1 TL ST1} VBT VDD
    mos T2a pfet_01v8_lvt 7.5 1 2 {ST2 TR ST2} VBT VDD
    mos T2b pfet_01v8_lvt 7.5 1 2 {ST2 TR ST2} VBT VDD
    mos T1b pfet_01v8_lvt 7.5 1 2 {ST1 TL ST1} VBT VDD
    mos DT2 pfet_01v8_lvt 7.5 1 1 {VDD VDD} VDD VDD
    res RT1 8.41 ST1 VDD
    res RT2 8.41 ST2 VDD
    # pmos cascodes XC1/XC2, output pmos XOP, nulling resistors
    mos C1 pfet_01v8_lvt 10 0.5 4 {TL DL TL DL TL} VCP VDD
    mos C2 pfet_01v8_lvt 10 0.5 4 {TR A TR A TR} VCP VDD
    mos OP pfet_01v8_lvt 8 1 2 {VDD OUT VDD} A VDD
    res RZ1 6.96 A A1
    res RZ2 6.96 B B1
}
# miller caps, 22.361 um squares, bottom plates joined in metal3; ccov 20: the top contact's
# metal4 over the bottom plate extracts 11.3 fF a cap, not 44.5 fF
set mx 2.5
set my [expr {$ROWY + 1.0}]
setbox $mx $my $mx $my
magic::gencell [kit cap_mim_m3_1] CC1 w 22.361 l 22.361 ccov 20
set mx2 [expr {$mx + 24.22 + 3.0}]
setbox $mx2 $my $mx2 $my
magic::gencell [kit cap_mim_m3_1] CC2 w 22.361 l 22.361 ccov 20
set ox1 [expr {$mx + 12.11}] ; set ox2 [expr {$mx2 + 12.11}] ; set oy [expr {$my + 11.38}]
rect metal3 [expr {$ox1 + 12.0}] [expr {$oy - 8.0}] [expr {$ox2 - 12.0}] [expr {$oy + 8.0}]
risers [dict create OUT [expr {$ox1 + 11.85}] A1 $ox1 B1 $ox2 INN 8.58 INP 9.58] 3.0 \
    [dict create OUT [expr {$oy - 5.0}] A1 $oy B1 $oy]
set AMPW [expr {max($XMAX, $mx2 + 24.22 + 1.5) + 0.5}]
finish_cell $AMPW
array set AMPVX [array get VX]
array set AMPTR [array get TRACKS]
array set AMPCH [array get NETCH]

# buffer_pair_bias
set XMAX 0
start_cell buffer_pair_bias $BUSNETS
devrow {
    # pd inverters
    mos IN1 nfet_01v8 0.5 0.15 1 {VSS PDB} PD VSS
    mos IN2 nfet_01v8 0.5 0.15 1 {VSS PDI} PDB VSS
    # VNB mirror: diode XR2 between XCP2, XAP3, XBT2
    mos CP2 nfet_01v8_lvt 1 1 1 {VSS VCP} VNB VSS
    mos R2 nfet_01v8_lvt 1 1 1 {VSS VNB} VNB VSS
    mos AP3 nfet_01v8_lvt 2 1 1 {VSS VABP} VNB VSS
    mos BT2 nfet_01v8_lvt 1.54 1 1 {VSS VBT} VNB VSS
    mos R2X nfet_01v8 0.5 0.15 1 {VSS VNB} PDI VSS
    # VCN replica XCN2, class-AB nmos replicas XAN2, XAN1
    mos CN2 nfet_01v8_lvt 1 0.5 1 {XCN VCN} VCN VSS
    mos CNX nfet_01v8 0.5 0.15 1 {VSS VCN} PDI VSS
    mos AN2 nfet_01v8_lvt 1.33 0.5 1 {XAN VABN} VABN VSS
    mos AN1 nfet_01v8_lvt 1.8 1 1 {VSS XAN} XAN VSS
    mos ANX nfet_01v8 0.5 0.15 1 {VSS VABN} PDI VSS
}
devrow {
    mos IP1 pfet_01v8 1 0.15 1 {VDD PDB} PD VDD
    mos IP2 pfet_01v8 1 0.15 1 {VDD PDI} PDB VDD
    # BIASB mirror: diode XBD, 3 fingers of 6.25, beside its mirrors
    mos R1 pfet_01v8_lvt 3.75 1 1 {SR1 VNB} BIASB VDD
    mos CN1 pfet_01v8_lvt 3.75 1 1 {SCN VCN} BIASB VDD
    mos BD pfet_01v8_lvt 6.25 1 3 {SBD BIASB SBD BIASB} BIASB VDD
    mos SW0 pfet_01v8_lvt 3.75 1 1 {SSW VSW} BIASB VDD
    mos AN0 pfet_01v8_lvt 7.5 1 1 {SAN VABN} BIASB VDD
    mos BDX pfet_01v8_lvt 1 0.35 1 {VDD BIASB} PDB VDD
    # replicas of VCP, class-AB pmos and VBT, with their power-down pulls
    mos CP1 pfet_01v8_lvt 2.5 0.5 1 {XCP VCP} VCP VDD
    mos CPX pfet_01v8_lvt 0.5 0.35 1 {VDD VCP} PDB VDD
    mos AP1 pfet_01v8_lvt 2.4 1 1 {VDD XAP} XAP VDD
    mos AP2 pfet_01v8_lvt 2.67 0.5 1 {XAP VABP} VABP XAP
    mos APX pfet_01v8_lvt 0.5 0.35 1 {VDD VABP} PDB VDD
    mos BT pfet_01v8_lvt 3.75 1 1 {SBT VBT} VBT VDD
    mos BTX pfet_01v8_lvt 0.5 0.35 1 {VDD VBT} PDB VDD
}
devrow {
    # BIASB mirror degeneration
    res RBD 8.95 SBD VDD
    reschain RR1 50.156 2 SR1 VDD
    reschain RCN1 50.156 2 SCN VDD
    reschain RSW0 50.156 2 SSW VDD
    res RAN0 24.4 SAN VDD
    reschain RBT 76.739 3 SBT VDD
    # VCP, VCN and VSW resistors
    reschain RCP 221.911 9 XCP VDD
    reschain RCN 180.374 7 XCN VSS
    reschain RSW 258.255 10 VSW VSS
}
set BIASW [expr {$XMAX + 0.5}]
risers {} 3.0 {}
finish_cell $BIASW
array set BIASVX [array get VX]
array set BIASTR [array get TRACKS]
array set BIASCH [array get NETCH]

# buffer_pair: R | bias | S mirrored; the bus joins by abutment
load buffer_pair -silent
set by [expr {$AMPTR(0,VSS) - 0.17}]
setbox 0 $by 0 $by
getcell buffer_pair_amp
setbox $AMPW $by $AMPW $by
getcell buffer_pair_bias
set XS [expr {$AMPW + $BIASW}]
setbox $XS $by $XS $by
getcell buffer_pair_amp
sideways
# ports, labelled in the top cell
proc portlabel {name layer x y n} {
    set d [expr {$layer eq "metal4" ? 0.2 : 0.17}]
    rect $layer [expr {$x-$d}] [expr {$y-$d}] [expr {$x+$d}] [expr {$y+$d}]
    setbox $x $y $x $y
    label $name c $layer
    port make $n
}
proc ampy {net} { global AMPTR AMPCH ; return $AMPTR([lindex $AMPCH($net) end],$net) }
set n 0
foreach {port net} {BINR INP BINS INP FBR INN FBS INN OUTR OUT OUTS OUT} {
    set x $AMPVX($net)
    if {[string index $port end] eq "S"} { set x [expr {$XS + $AMPW - $x}] }
    portlabel $port metal4 $x [ampy $net] [incr n]
}
foreach net {BIASB VDD VSS} {
    portlabel $net metal3 [expr {$AMPW + 1.0}] $BIASTR(0,$net) [incr n]
}
portlabel PD metal4 [expr {$AMPW + $BIASVX(PD)}] $BIASTR([lindex $BIASCH(PD) end],PD) [incr n]
gds write buffer_pair.gds
quit -noprompt
