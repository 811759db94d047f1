# tracks: each net's span (use), a pin as via1 at x y and metal2 up to its net's track in trk
proc use {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set span $net [list $x $x] }
}
proc pin {net x y {flat 0}} {
    global trk
    set yt [dict get $trk $net]
    v1 $x $y $flat
    vl metal2 $x $y $yt 0.13
    v2 $x $yt
    use $net $x
}
