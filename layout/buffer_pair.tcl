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
proc mos {name type w l nf strips gates body {gpx 0}} {
    global X ROWY ROWH
    set pitch [expr {$l + 0.29}]
    set hw [expr {$nf*$pitch/2.0 + 0.57}]
    if {[string match *nvt* $type]} { set hw [expr {$hw + 0.1}] ; set hh [expr {$w/2.0 + 0.965}] ; set goff 0.275
    } elseif {[string match pfet* $type]} { set hh [expr {$w/2.0 + 0.83}] ; set goff 0.32
    } else { set hh [expr {$w/2.0 + 0.785}] ; set goff 0.275 }
    if {[sizing $hh]} return
    set x0 $X ; set y0 [rowy0 $hh]
    set vg [expr {$::QUAD eq "a" ? "viagb" : "viagt"}]
    place $name $type $x0 $y0 $hw $hh [list w $w l $l nf $nf $vg 100]
    set cx [expr {$x0 + $hw}] ; set cy [expr {$y0 + $hh}]
    # quad row b: input gates from the bottom pads
    set ingate [expr {$::QUAD ne "" && [lsearch {INN INP} [lindex $gates 0]] >= 0}]
    if {$ingate && $::QUAD eq "b"} {
        set gy [expr {$cy - $w/2.0 - $goff}]
    } else {
        set gy [expr {$cy + $w/2.0 + $goff}]
    }
    set ry [expr {$::QUAD eq "a" ? $y0 : $y0 + 2*$hh}]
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
        if {$ingate} {
            lappend ::GPINS [list $net [gsnap [expr {$gx + $gpx}]] [gsnap $gy] 1 $::QUAD]
        } else {
            pin $net $gx $gy 1
        }
    }
    # body: via on the guard ring's top side, in quad row a its bottom side
    if {!$jog && [lindex $strips 0] eq $body} {
        pin $body [expr {$cx - $nf/2.0*$pitch}] $ry 1
    } else {
        pin $body [expr {$x0 + 0.15}] $ry 1
    }
    # n-wells 1.27 apart
    set X [expr {$x0 + 2*$hw + ([string match pfet* $type] ? 1.9 : 1.5)}]
}
# abba: two 2-finger units a side, 1 2 2 1, dummies on the body at the ends unless ends is 0
proc abba {p type w l one two gate body {ends 1}} {
    if {$ends} { mos D${p}1 $type $w $l 1 [list $body $body] $body $body }
    foreach {u side} {1a one 2a two 2b two 1b one} {
        lassign [set $side] src drn
        mos $p$u $type $w $l 2 [list $src $drn $src] $gate $body
    }
    if {$ends} { mos D${p}2 $type $w $l 1 [list $body $body] $body $body }
}
# res: one straight 0.35 um poly resistor, bottom end jogged right
# reschain: the generator's snake of n columns, extracted as n (l + 0.13) - 4.29 um
proc res {name l netbot nettop} {
    global X ROWY ROWH
    set hw 0.74 ; set hh [expr {$l/2.0 + 2.645}]
    if {[sizing $hh]} return
    set x0 $X ; set y0 [rowy0 $hh]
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
# reschain: the generator's snake of n columns; extracted 0.35: n (l + 0.13) - 4.29 um,
# 1.41: n l + 2.13 - 0.93 n, 2.85: n l + 3.57 - 2.37 n (n even: both ends at the bottom)
proc reschain {name l n neta netb {w 0.35}} {
    global X ROWY ROWH
    if {$w == 0.35} {
        set ls [expr {round(100*(($l + 4.29)/$n - 0.13))/100.0}]
        set hw [expr {0.74 + ($n-1)*0.415}] ; set hh [expr {$ls/2.0 + 0.565}]
        set type res_high_po_0p35
    } else {
        set c [expr {$w == 1.41 ? 2.13 - 0.93*$n : 3.57 - 2.37*$n}]
        set ls [expr {round(100*($l - $c)/$n)/100.0}]
        set hw [expr {(1.13 + $n*$w + ($n-1)*0.48)/2.0}] ; set hh [expr {$ls/2.0 + 1.905}]
        set type [expr {$w == 1.41 ? "res_high_po_1p41" : "res_high_po_2p85"}]
    }
    if {[sizing $hh]} return
    set x0 $X ; set y0 [rowy0 $hh]
    place $name $type $x0 $y0 $hw $hh [list l $ls nx $n snake 1 viagt 100]
    set cx [expr {$x0 + $hw}] ; set cy [expr {$y0 + $hh}]
    if {$w == 0.35} {
        set xa [expr {$cx - ($n-1)*0.415}] ; set xb [expr {$cx + ($n-1)*0.415}]
        set ya [expr {$cy - $ls/2.0 + 1.08}]
        set yb [expr {$n % 2 ? $cy + $ls/2.0 - 1.08 : $ya}]
    } else {
        set xa [expr {$x0 + 0.565 + $w/2.0}] ; set xb [expr {$xa + ($n-1)*($w + 0.48)}]
        set ya [expr {$y0 + 1.645}] ; set yb $ya
    }
    set d [expr {$w/2.0}]
    foreach {x y net} [list $xa $ya $neta $xb $yb $netb] {
        rect mcon [expr {$x-$d}] [expr {$y-0.5}] [expr {$x+$d}] [expr {$y+0.5}]
        rect metal1 [expr {$x-$d}] [expr {$y-0.7}] [expr {$x+$d}] [expr {$y+0.7}]
        pin $net $x $y
    }
    pin VSS [expr {$x0 + 0.15}] [expr {$y0 + 2*$hh}] 1
    set X [expr {$x0 + 2*$hw + 1.5}]
}

# rows, channels, verticals
# a row is read twice: its height, then placed top-aligned so that every stub is short
set SIZING 0
set QUAD ""
set ALIGNB 0
# rows top-aligned, the quad's row b bottom-aligned
proc rowy0 {hh} {
    global ROWY ROWH
    return [expr {$::ALIGNB ? $ROWY : $ROWY + $ROWH - 2*$hh}]
}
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
# one track per net in order of use, INN and INP first; stubs up or down to their tracks
proc channel {pins y {first {}}} {
    global CH TRACKS NETCH
    incr CH
    set span [dict create]
    foreach net [concat {INN INP} $first] {
        if {[lsearch -index 0 $pins $net] >= 0 || [lsearch $first $net] >= 0} {
            set TRACKS($CH,$net) $y
            lappend NETCH($net) $CH
            set y [expr {$y + 0.7}]
        }
    }
    foreach p $pins {
        lassign $p net x py horiz
        if {![info exists TRACKS($CH,$net)]} {
            set TRACKS($CH,$net) $y
            lappend NETCH($net) $CH
            set y [expr {$y + 0.7}]
        }
        set ty $TRACKS($CH,$net)
        via1 $x $py $horiz
        rect metal2 [expr {$x-0.1}] [expr {min($py,$ty)}] [expr {$x+0.1}] [expr {max($py,$ty)}]
        via2 $x $ty
        dict lappend span $net $x
    }
    dict for {net xs} $span { set ::SPAN($CH,$net) $xs }
    return [expr {$y - 0.7}]
}
proc devrow {body} {
    global PINS ROWY ROWH X XMARGIN XMAX
    set PINS {}
    set ROWH 0
    set ::SIZING 1
    uplevel 1 $body
    set ::SIZING 0
    set X $XMARGIN
    uplevel 1 $body
    if {$X > $XMAX} { set XMAX $X }
    set y [channel $PINS [expr {$ROWY + $ROWH + 1.0}]]
    set ROWY [expr {$y + 1.3}]
    return
}
# the input quad: two rows with their input gates facing one gap that holds only INN and INP;
# row a's other pins go down to a channel under it (nets dnets), row b's up
proc quad {dnets shield rowa rowb} {
    global PINS ROWY ROWH X XMARGIN XMAX CH TRACKS NETCH
    set ROWH 0 ; set ::SIZING 1
    uplevel 1 $rowa
    set ha $ROWH ; set ROWH 0
    uplevel 1 $rowb
    set hb $ROWH ; set ::SIZING 0
    # channel under row a: tracks drawn first, pins added after the row
    set yd [expr {$ROWY - 0.6}]
    set ROWY [expr {$yd + 0.7*[llength $dnets] - 0.7 + 1.3}]
    set ROWH $ha ; set PINS {} ; set ::GPINS {} ; set X $XMARGIN ; set ::QUAD a
    uplevel 1 $rowa
    if {$X > $XMAX} { set XMAX $X }
    set pa $PINS
    channel $pa $yd $dnets
    foreach p $pa { if {[lsearch $dnets [lindex $p 0]] < 0} { error "quad: [lindex $p 0] not in the channel" } }
    # under the input tracks a metal1 shield on INN (it follows INP), tapped up at x
    lassign $shield sx sx0 sx1
    set yt [expr {$ROWY + $ha}]
    rect metal1 $sx0 [expr {$yt + 0.3}] $sx1 [expr {$yt + 2.4}]
    via1 $sx [expr {$yt + 0.6}] 1
    rect metal2 [expr {$sx-0.14}] [expr {$yt + 0.45}] [expr {$sx+0.14}] [expr {$yt + 1.15}]
    via2 $sx [expr {$yt + 1.0}]
    # row b, bottom-aligned over the gap
    set yg [expr {$ROWY + $ha + 1.0}]
    set ROWY [expr {$yg + 1.7}] ; set ROWH $hb ; set PINS {} ; set X $XMARGIN ; set ::QUAD b ; set ::ALIGNB 1
    uplevel 1 $rowb
    if {$X > $XMAX} { set XMAX $X }
    set ::QUAD "" ; set ::ALIGNB 0
    # the gap: row a's input stubs up, row b's down; INN under INP, so only an INP stub from a
    # and an INN stub from b may cross
    foreach p $::GPINS {
        lassign $p net x py h r
        if {$r eq "a" && $net eq "INP"} {
            foreach q $::GPINS {
                if {[lindex $q 4] eq "b" && [lindex $q 0] eq "INN" && abs([lindex $q 1] - $x) < 0.45} {
                    error "quad: INP and INN stubs cross at x $x"
                }
            }
        }
    }
    channel $::GPINS $yg
    set ::GAPCH $CH
    set y [channel $PINS [expr {$ROWY + $ROWH + 1.0}]]
    set ROWY [expr {$y + 1.3}]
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
    # bottom mirror XB1/XB2: 2 x 16 um units, ABBA, end dummies; its resistors side by side
    abba B nfet_01v8_lvt 8 1 {SB1 BL} {SB2 BR} DL VSS
    reschain RB1 40.8 4 SB1 VSS 2.85
    reschain RB2 40.8 4 SB2 VSS 2.85
    # output nmos and power-down pulls
    mos ON nfet_01v8_lvt 6 1 2 {VSS OUT VSS} B VSS
    mos XO nfet_01v8 4 0.15 1 {VSS OUT} PDI VSS
    mos XB nfet_01v8 1 0.15 1 {VSS B} PDI VSS
}
devrow {
    # switch mirror XSD/XTN: 8 fingers AABBBBAA, end dummies; native pair's resistors side by side
    mos DS1 nfet_01v8_lvt 2 1 1 {VSS VSS} VSS VSS
    mos SDTN nfet_01v8_lvt 2 1 8 {VSS NSW VSS VTN VSS VTN VSS NSW VSS} NSW VSS
    mos DS2 nfet_01v8_lvt 2 1 1 {VSS VSS} VSS VSS
    reschain RN1 24.8 4 SN1 VTN 1.41
    reschain RN2 24.8 4 SN2 VTN 1.41
    # nmos cascodes XC3/XC4: 2 x 8 um units, ABBA; class-AB nmos
    abba C3 nfet_01v8_lvt 4 0.5 {BL DL} {BR B} VCN VSS 0
    mos ABN nfet_01v8_lvt 4 0.5 1 {B A} VABN VSS
}
# input pairs, each 2 x 2 units a side, A B / B A over the gap, end dummies: native 8 um units,
# pmos 6 um units in wells on VW; the well follower XW1 between them. Where an INP gate of
# row a faces an INN gate of row b, the two stubs take opposite ends of the pads.
set PQX 23.0
quad {VSS SN1 TL SN2 TR VDD SP1 BL SP2 BR VW} {21.6 2.0 40.4} {
    mos DN1 nfet_03v3_nvt 8 0.9 1 {VSS VSS} VSS VSS
    mos N1A nfet_03v3_nvt 8 0.9 1 {SN1 TL} INN VSS
    mos N2A nfet_03v3_nvt 8 0.9 1 {SN2 TR} INP VSS -0.27
    mos DN2 nfet_03v3_nvt 8 0.9 1 {VSS VSS} VSS VSS
    set X $PQX
    mos DP1 pfet_01v8_lvt 6 1.5 1 {VDD VDD} VDD VDD
    mos P1A pfet_01v8_lvt 6 1.5 1 {SP1 BL} INN VW
    mos P2A pfet_01v8_lvt 6 1.5 1 {SP2 BR} INP VW -0.45
    mos DP2 pfet_01v8_lvt 6 1.5 1 {VDD VDD} VDD VDD
} {
    mos DN3 nfet_03v3_nvt 8 0.9 1 {VSS VSS} VSS VSS
    mos N2B nfet_03v3_nvt 8 0.9 1 {SN2 TR} INP VSS
    mos N1B nfet_03v3_nvt 8 0.9 1 {SN1 TL} INN VSS 0.27
    mos DN4 nfet_03v3_nvt 8 0.9 1 {VSS VSS} VSS VSS
    mos W1 pfet_01v8_lvt 1.2 1.5 1 {VW VSS} INP VW
    set X $PQX
    mos DP3 pfet_01v8_lvt 6 1.5 1 {VDD VDD} VDD VDD
    mos P2B pfet_01v8_lvt 6 1.5 1 {SP2 BR} INP VW
    mos P1B pfet_01v8_lvt 6 1.5 1 {SP1 BL} INN VW 0.45
    mos DP4 pfet_01v8_lvt 6 1.5 1 {VDD VDD} VDD VDD
}
set INNY $TRACKS($GAPCH,INN) ; set INPY $TRACKS($GAPCH,INP)
devrow {
    # tail XTP and its resistor; well follower's source XWS
    mos TP pfet_01v8_lvt 6.35 1 10 {STP VT STP VT STP VT STP VT STP VT STP} BIASB VDD
    res RTP 1.71 STP VDD
    mos WS pfet_01v8_lvt 3.75 1 1 {SWS VW} BIASB VDD
    reschain RWS 50.156 6 SWS VDD
    # current switch XS1 + XS2, one 2-finger device, and their resistors
    mos S pfet_01v8_lvt 3 0.5 2 {SW1 NSW SW2} VSW VT
    reschain RSW1 9 2 VT SW1
    reschain RSW2 9 2 VT SW2
    # class-AB pmos XABP and A's power-down pull
    mos ABP pfet_01v8_lvt 4 0.5 2 {A B A} VABP VDD
    mos XA pfet_01v8_lvt 1 0.35 1 {VDD A} PDB VDD
    # pmos pair's source resistors side by side
    reschain RP1 21.1 4 VT SP1 2.85
    reschain RP2 21.1 4 VT SP2 2.85
}
devrow {
    # top sources XT1/XT2: 2 x 18.5 um units, ABBA, end dummies; their resistors side by side
    abba T pfet_01v8_lvt 9.25 1 {ST1 TL} {ST2 TR} VBT VDD
    reschain RT1 24.85 4 ST1 VDD 1.41
    reschain RT2 24.85 4 ST2 VDD 1.41
    # pmos cascodes XC1/XC2: 2 x 20 um units, ABBA; output pmos XOP, nulling resistors
    abba C1 pfet_01v8_lvt 10 0.5 {TL DL} {TR A} VCP VDD 0
    mos OP pfet_01v8_lvt 8 1 2 {VDD OUT VDD} A VDD
    reschain RZ1 8.0 2 A A1
    reschain RZ2 8.0 2 B B1
}
# miller caps, 20 um squares, bottom plates joined in metal3; ccov 20: the top contact's
# metal4 over the bottom plate extracts a fifth
set mx 2.5
set my [expr {$ROWY + 1.0}]
setbox $mx $my $mx $my
magic::gencell [kit cap_mim_m3_1] CC1 w 20 l 20 ccov 20
set mx2 [expr {$mx + 21.86 + 3.0}]
setbox $mx2 $my $mx2 $my
magic::gencell [kit cap_mim_m3_1] CC2 w 20 l 20 ccov 20
set ox1 [expr {$mx + 10.2}] ; set ox2 [expr {$mx2 + 10.2}] ; set oy [expr {$my + 10.2}]
rect metal3 [expr {$mx + 21.75}] [expr {$oy - 8.0}] [expr {$mx2 + 0.11}] [expr {$oy + 8.0}]
# inputs: the gap's tracks alone, each with a metal4 pad for its port between the pairs; other
# verticals right of the pairs, clear of the input tracks
risers [dict create OUT [expr {$mx + 21.6}] A1 $ox1 B1 $ox2 INN 20.6 INP 22.4] 44.0 \
    [dict create OUT [expr {$oy - 5.0}] A1 $oy B1 $oy INN [expr {$INNY + 0.5}] INP [expr {$INPY + 0.5}]]
set AMPW [expr {max($XMAX, $mx2 + 21.86 + 1.5) + 0.5}]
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
    reschain RBT 52 3 SBT VDD
    # VCP, VCN and VSW resistors
    reschain RCP 221.911 9 XCP VDD
    reschain RCN 180.374 7 XCN VSS
    reschain RSW 220 10 VSW VSS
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
