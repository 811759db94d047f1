file delete -force sample_bank.mag
load sample_bank -silent

proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    paint $layer
}
proc sq {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

# device kinds: {device params bx by gate_bottom sd_x sd_top body_x body_top gate_half}
# n8: n42 widened by (8 - 0.15) / 2 each side, its gate stub at the middle
set kinds {
    n84 {nfet_01v8     {w 0.84 l 0.15} 0.79 1.05  -0.655 0.22 0.575 -0.79 1.025 0.145}
    n42 {nfet_01v8     {w 0.42 l 0.15} 0.79 0.84  -0.445 0.22 0.365 -0.79 0.815 0.145}
    n8  {nfet_01v8     {w 0.42 l 8}    4.715 0.84 -0.445 4.145 0.365 -4.715 0.815 0.145}
    p84 {pfet_01v8     {w 0.84 l 0.15} 0.79 1.075 -0.675 0.22 0.6   -0.79 1.05  0.145}
    nL  {nfet_01v8_lvt {w 0.84 l 0.15} 0.79 1.05  -0.655 0.22 0.575 -0.79 1.025 0.145}
    pL  {pfet_01v8_lvt {w 1.68 l 0.35} 0.89 1.495 -1.095 0.32 1.02  -0.89 1.47  0.155}
}

# tracks
set yL 15.0 ;# logic row centre
set yS 32.0 ;# switch row centre
set ctls {sh1r sh1s sh2r sh2s st1 st2 pre}
set ports {SH1R SH1S SH2R SH2S ST1 ST2 PRE}
set i 0
foreach n [concat $ports PD pdb] { dict set trk G $n [expr {1.0 + 0.8 * $i}]; incr i }
foreach c $ctls { dict set trk G ${c}_b [expr {1.0 + 0.8 * $i}]; incr i }
set i 0
foreach n {VSS VDD pdb gm} { dict set trk M $n [expr {$yL + 1.7 + 0.8 * $i}]; incr i }
foreach c $ctls { dict set trk M ${c}_b [expr {$yL + 1.7 + 0.8 * $i}]; incr i }
foreach c $ctls { dict set trk M ${c}_on [expr {$yL + 1.7 + 0.8 * $i}]; incr i }
set i 0
foreach n {VSS VDD vcf vcfk VREF BINR BINS sh0 cr1 sh1 cs1 sh2 cr2 sh3 cs2} { dict set trk H $n [expr {$yS + 2.3 + 0.8 * $i}]; incr i }
# vcf1 and vcf2: one track, a span each
foreach n {vcf1 vcf2} { dict set trk H $n [dict get $trk H vcfk] }
foreach c $ctls { dict set trk M ${c}g_m [dict get $trk M gm] }

# span of each track (channel,net) -> {xmin xmax}
set span [dict create]
proc use {ch net x} {
    global span
    set k [list $ch $net]
    if {[dict exists $span $k]} {
        lassign [dict get $span $k] a b
        dict set span $k [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set span $k [list $x $x] }
}
# a via1 from a metal1 stub to a metal2 track
proc v1 {x y} { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
# a metal1 stub of width w at x from y1 to the track of net in channel ch
proc stub {ch net x y1 w} {
    global trk
    set y [dict get $trk $ch $net]
    set h [expr {$w / 2.0}]
    if {$y > $y1} { rect metal1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y } \
    else          { rect metal1 [expr {$x - $h}] $y [expr {$x + $h}] $y1 }
    v1 $x $y
    use $ch $net $x
}

# a transistor at (x, y), gate down to channel gch, the rest up to sch; own guard ring, gate
# contacted below only (topc 0)
proc fet {name kind x y d g s b gch sch} {
    global kinds
    lassign [dict get $kinds $kind] dev par bx by gb sdx sdt bdx bdt gh
    box [g5 [expr {$x - $bx}]]um [g5 [expr {$y - $by}]]um [g5 [expr {$x - $bx}]]um [g5 [expr {$y - $by}]]um
    magic::gencell sky130::sky130_fd_pr__$dev $name {*}$par nf 1 topc 0 viagl 100
    stub $gch $g $x [expr {$y + $gb + 0.1}] [expr {2 * $gh}]
    stub $sch $s [expr {$x - $sdx}] [expr {$y + $sdt - 0.1}] 0.23
    stub $sch $d [expr {$x + $sdx}] [expr {$y + $sdt - 0.1}] 0.23
    stub $sch $b [expr {$x + $bdx}] [expr {$y + $bdt - 0.1}] 0.23
}

# logic row
set x 4.0
fet Xpdin n42 $x $yL pdb PD VSS VSS G M; set x [expr {$x + 4}]
fet Xpdip p84 $x $yL pdb PD VDD VDD G M; set x [expr {$x + 4}]
foreach c $ctls p $ports {
    fet X${c}gna n84 $x $yL ${c}_b $p ${c}g_m VSS G M; set x [expr {$x + 4}]
    fet X${c}gnb n84 $x $yL ${c}g_m pdb VSS VSS G M; set x [expr {$x + 4}]
    fet X${c}gpa p84 $x $yL ${c}_b $p VDD VDD G M; set x [expr {$x + 4}]
    fet X${c}gpb p84 $x $yL ${c}_b pdb VDD VDD G M; set x [expr {$x + 4}]
    fet X${c}in n42 $x $yL ${c}_on ${c}_b VSS VSS G M; set x [expr {$x + 4}]
    fet X${c}ip p84 $x $yL ${c}_on ${c}_b VDD VDD G M; set x [expr {$x + 4}]
}

# switch row
proc tg {name a z c} {
    global x yS
    fet ${name}n nL $x $yS $a ${c}_on $z VSS M H; set x [expr {$x + 4}]
    fet ${name}p pL $x $yS $a ${c}_b $z VDD M H; set x [expr {$x + 4}]
}
# per pair, at a 36 um step: isolation TG, shunt 0.42 x 8 in three slots, sample TGs
set x 26.0
foreach k {1 2} {
    tg Xpi$k vcf vcf$k sh${k}s
    fet Xpi${k}s n8 [expr {$x + 4}] $yS vcf$k sh${k}s_b VREF VSS M H; set x [expr {$x + 12}]
    tg Xscr$k vcf$k cr$k sh${k}r
    tg Xscs$k vcf$k cs$k sh${k}s
}
set sw {
    Xrcr1 cr1 BINR st1  Xrcs1 cs1 BINS st1  Xrcr2 cr2 BINR st2  Xrcs2 cs2 BINS st2
    Xpr VREF BINR pre   Xps VREF BINS pre
}
foreach {name a z c} $sw { tg $name $a $z $c }
# vcf and VREF span both pairs
dict set span {H vcf} [list [lindex [dict get $span {H vcf}] 0] [lindex [dict get $span {H vcf2}] 1]]
dict set span {H VREF} [list [lindex [dict get $span {H vcf1}] 0] [lindex [dict get $span {H VREF}] 1]]

# jumpers
proc jumper {net ch1 ch2 x} {
    global trk
    set y1 [dict get $trk $ch1 $net]
    set y2 [dict get $trk $ch2 $net]
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    v1 $x $y1; v1 $x $y2
    use $ch1 $net $x; use $ch2 $net $x
}
# switch-row supplies down to the logic's
jumper VSS M H 150.0
jumper VDD M H 154.0
# NAND outputs and pdb, channel M to G
set x 179.0
foreach n [concat pdb [lmap c $ctls {string cat $c _b}]] { jumper $n G M $x; set x [expr {$x + 0.8}] }

# tracking resistor: bottom end vcf, top end VC
set xr 2.0
set yr 100.4
box [g5 [expr {$xr - 0.91}]]um [g5 [expr {$yr - 54.145}]]um [g5 [expr {$xr - 0.91}]]um [g5 [expr {$yr - 54.145}]]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XRtrk l 103 viagl 100
stub H vcf $xr [expr {$yr - 51.6}] 0.59
stub H VSS [expr {$xr - 0.91}] [expr {$yr - 54.0}] 0.23
rect metal1 [expr {$xr - 0.295}] [expr {$yr + 51.445}] [expr {$xr + 0.295}] [expr {$yr + 53.55}]
box [g5 [expr {$xr - 0.2}]]um [g5 [expr {$yr + 52.0}]]um [g5 [expr {$xr + 0.2}]]um [g5 [expr {$yr + 53.0}]]um
label VC c metal1

# hold array: rows ABCD, CDAB, BADC, DCBA top to bottom; A CR1, B CS1, C CR2, D CS2
set nets {cr1 cs1 cr2 cs2}
set rows {{0 1 2 3} {2 3 0 1} {1 0 3 2} {3 2 1 0}}
set ax 4.5
set ay 46.8 ;# 1.05 um clear above the hold tracks' via pads
proc xcol {ci} { global ax; return [expr {$ax + 8.76 + 27.8 * $ci}] }
proc yrow {q}  { global ay; return [expr {$ay + 8.03 + 16.6 * $q}] }
# line of net k left of array column ci: gaps 0.42, VSS shield 0.5, line 1.2
proc xline {ci k} { return [expr {[xcol $ci] - 8.365 - 0.42 - 0.5 - 0.42 - 0.6 - 2.54 * $k}] }
proc mim {name ci q} {
    box [g5 [expr {[xcol $ci] - 8.76}]]um [g5 [expr {[yrow $q] - 8.03}]]um [g5 [expr {[xcol $ci] - 8.76}]]um [g5 [expr {[yrow $q] - 8.03}]]um
    # contacts on the east 85%: the west strip takes the metal5 via
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 15.66 l 15.66 ccov -85
    rect metal4 [expr {[xcol $ci] - 8.365}] [expr {[yrow $q] - 7.635}] [expr {[xcol $ci] - 5.5}] [expr {[yrow $q] + 7.635}]
}
# bottom plates: one metal3 sheet on VSS
rect metal3 $ax $ay [expr {[xcol 5] + 8.76}] [expr {[yrow 5] + 8.03}]
set nd 0
for {set q 0} {$q < 6} {incr q} {
    for {set ci 0} {$ci < 6} {incr ci} {
        if {$q == 0 || $q == 5 || $ci == 0 || $ci == 5} {
            # dummy: top plate to VSS
            mim Xdum$nd $ci $q; incr nd
            rect metal4 [expr {[xcol $ci] + 6.8}] [expr {[yrow $q] - 7.6}] [expr {[xcol $ci] + 8.4}] [expr {[yrow $q] + 7.6}]
            continue
        }
        set k [lindex $rows [expr {4 - $q}] [expr {$ci - 1}]]
        set net [lindex $nets $k]
        mim Xc${net}_c[expr {$ci - 1}] $ci $q
        # metal5 stub to the net's line on the left
        set xv [expr {[xcol $ci] - 7.4}]
        set xl [xline $ci $k]
        set y [yrow $q]
        sq via4 $xv $y 0.6
        sq via4 $xl $y 0.6
        rect metal5 [expr {$xl - 0.8}] [expr {$y - 0.8}] [expr {$xv + 0.8}] [expr {$y + 0.8}]
    }
}
# hold lines: metal4 down to channel H
for {set ci 1} {$ci <= 4} {incr ci} {
    foreach net $nets k {0 1 2 3} {
        set xl [xline $ci $k]
        set yt [dict get $trk H $net]
        rect metal4 [expr {$xl - 0.6}] [expr {$yt - 0.3}] [expr {$xl + 0.6}] [expr {[yrow 4] + 0.8}]
        sq metal3 $xl $yt 0.25; sq via3 $xl $yt 0.17; sq via2 $xl $yt 0.15; sq metal2 $xl $yt 0.25
        use H $net $xl
    }
}
# VSS shields beside each hold line, tied to the sheet in every row
for {set ci 1} {$ci <= 4} {incr ci} {
    foreach k {0 1 2 3} {
        set xs [expr {[xline $ci $k] + 0.6 + 0.42 + 0.25}]
        rect metal4 [expr {$xs - 0.25}] [dict get $trk H sh0] [expr {$xs + 0.25}] [expr {[yrow 4] + 0.8}]
        foreach q {0 1 2 3 4} { sq via3 $xs [expr {[yrow $q] - 4.0}] 0.17 }
    }
}
# VSS shields between vertically adjacent plates
for {set ci 1} {$ci <= 4} {incr ci} {
    for {set q 1} {$q <= 4} {incr q} {
        set y [expr {[yrow $q] - 8.3}]
        rect metal4 [expr {[xline $ci 0] + 0.6 + 0.42}] [expr {$y - 0.225}] [expr {[xcol $ci] + 8.5}] [expr {$y + 0.225}]
        rect metal4 [expr {[xcol $ci] + 8.26}] [expr {$y - 0.4}] [expr {[xcol $ci] + 8.74}] [expr {$y + 0.4}]
    }
    set y [expr {[yrow 4] + 8.3}]
    rect metal4 [expr {[xline $ci 0] + 0.6 + 0.42}] [expr {$y - 0.225}] [expr {[xcol $ci] + 8.5}] [expr {$y + 0.225}]
    rect metal4 [expr {[xcol $ci] + 8.26}] [expr {$y - 0.4}] [expr {[xcol $ci] + 8.74}] [expr {$y + 0.4}]
}
# equal spans for the four hold tracks and their metal2 shields
set lo 1e9; set hi -1e9
foreach net $nets { lassign [dict get $span [list H $net]] a b; set lo [expr {min($lo, $a)}]; set hi [expr {max($hi, $b)}] }
foreach net $nets { dict set span [list H $net] [list $lo $hi] }
foreach sh {sh0 sh1 sh2 sh3} { dict set span [list H $sh] [list [expr {[xcol 0] - 0.8}] $hi] }
# VSS from the sheet to channel H, under the left dummy column
set xt [xcol 0]
rect metal3 [expr {$xt - 1.0}] [expr {[dict get $trk H VSS] - 0.25}] [expr {$xt + 1.0}] [expr {$ay + 1.0}]
foreach n {VSS sh0 sh1 sh2 sh3} { sq metal2 $xt [dict get $trk H $n] 0.25; sq via2 $xt [dict get $trk H $n] 0.15 }
use H VSS $xt

# ports at the left edge
foreach p [concat $ports PD] { use G $p 0.5 }

# metal2 tracks
dict for {k v} $span {
    lassign $k ch net
    lassign $v a b
    set y [dict get $trk $ch $net]
    rect metal2 [expr {$a - 0.16}] [expr {$y - 0.16}] [expr {$b + 0.16}] [expr {$y + 0.16}]
}
foreach {ch net} {G SH1R G SH1S G SH2R G SH2S G ST1 G ST2 G PRE G PD H VSS H VDD H VREF H BINR H BINS} {
    lassign [dict get $span [list $ch $net]] a b
    set y [dict get $trk $ch $net]
    box [g5 $a]um [g5 [expr {$y - 0.1}]]um [g5 [expr {$a + 0.3}]]um [g5 [expr {$y + 0.1}]]um
    label $net c metal2
}

gds write sample_bank.gds
quit -noprompt
