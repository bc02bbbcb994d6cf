proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# DEVICE LINE AND CHANNEL
# Every terminal rises in Metal1 to its net's Metal2 track. A device's gates are tied by a poly
# bar above the diffusion to one contact at its left.

# a net named in several adjacent slots gets one wide track, its vias on the middle slot;
# nets whose spans do not overlap share a slot (a/b)
proc slots {net} {
    global TRACKS
    set k {}
    for {set i 0} {$i < [llength $TRACKS]} {incr i} {
        if {$net in [split [lindex $TRACKS $i] /]} { lappend k $i }
    }
    return $k
}
proc track {net} {
    global CH PITCH
    set k [slots $net]
    return [expr {$CH + ([lindex $k 0] + [lindex $k end]) / 2.0 * $PITCH}]
}
proc half {net} {
    global PITCH
    set k [slots $net]
    if {[llength $k] == 1} { return 0.10 }
    # a wide track keeps 0.24 um from its neighbours (M2.e)
    return [expr {0.08 + ([lindex $k end] - [lindex $k 0]) / 2.0 * $PITCH}]
}

proc stub {net x y} {
    global V
    set t [track $net]
    r metal1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$t + 0.145}]
    r metal1 [expr {$x - 0.105}] [expr {$t - 0.145}] [expr {$x + 0.105}] [expr {$t + 0.145}]
    r via1 [expr {$x - 0.10}] [expr {$t - 0.10}] [expr {$x + 0.10}] [expr {$t + 0.10}]
    lappend V($net) $x
}

proc mos {type w l nf gate nets} {
    global X Y0
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dc [expr {$type eq "n" ? "ndc" : "pdc"}]
    set narrow [expr {$w < 0.30}]
    set cg [expr {$narrow ? 0.22 : 0.19}]
    set yc [expr {$Y0 + $w / 2.0}]
    set top [expr {$narrow ? $yc + 0.15 : $Y0 + $w}]
    set xpc [expr {$X + 0.15}]
    set c0 [expr {$xpc + 0.45}]
    set step [expr {2 * $cg + $l}]
    set cn [expr {$c0 + $nf * $step}]
    if {$narrow} {
        r $diff $c0 $Y0 $cn [expr {$Y0 + $w}]
    } else {
        r $diff [expr {$c0 - 0.15}] $Y0 [expr {$cn + 0.15}] [expr {$Y0 + $w}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set c [expr {$c0 + $i * $step}]
        if {$narrow} {
            r $diff [expr {$c - 0.15}] [expr {$yc - 0.15}] [expr {$c + 0.15}] [expr {$yc + 0.15}]
            r $dc [expr {$c - 0.08}] [expr {$yc - 0.08}] [expr {$c + 0.08}] [expr {$yc + 0.08}]
            set yb [expr {$yc - 0.13}]
        } else {
            r $dc [expr {$c - 0.08}] [expr {$Y0 + 0.07}] [expr {$c + 0.08}] [expr {$top - 0.07}]
            set yb [expr {$Y0 + 0.02}]
        }
        stub [lindex $nets [expr {$i % 2}]] $c $yb
        if {$i < $nf} {
            set g [expr {$c + $cg}]
            r poly $g [expr {$Y0 - 0.18}] [expr {$g + $l}] [expr {$top + 0.40}]
        }
    }
    r poly [expr {$xpc - 0.15}] [expr {$top + 0.10}] [expr {$cn - $cg}] [expr {$top + 0.40}]
    r pc [expr {$xpc - 0.08}] [expr {$top + 0.17}] [expr {$xpc + 0.08}] [expr {$top + 0.33}]
    stub $gate $xpc [expr {$top + 0.12}]
    set X [expr {$cn + 0.30}]
    return [list [expr {$c0 - 0.15}] [expr {$cn + 0.15}] $top]
}

# substrate or well tie: one contact column
proc tap {type net} {
    global X Y0
    set d [expr {$type eq "p" ? "psd" : "nsd"}]
    set c [expr {$type eq "p" ? "psc" : "nsc"}]
    set x [expr {$X + 0.30}]
    r $d [expr {$x - 0.15}] $Y0 [expr {$x + 0.15}] [expr {$Y0 + 1.00}]
    r $c [expr {$x - 0.08}] [expr {$Y0 + 0.07}] [expr {$x + 0.08}] [expr {$Y0 + 0.93}]
    stub $net $x [expr {$Y0 + 0.02}]
    set X [expr {$x + 0.45}]
}

# tracks of nets in west and east run on to that edge of the cell
proc tracks {west east} {
    global V X
    foreach net [lsort -unique [concat [array names V] $west $east]] {
        set t [track $net]
        if {[info exists V($net)]} {
            set xs [lsort -real $V($net)]
            set x1 [expr {[lindex $xs 0] - 0.30}]
            set x2 [expr {max([lindex $xs end] + 0.30, $x1 + 0.80)}]
        } else {
            set x1 0.0
            set x2 0.80
        }
        if {$net in $west} { set x1 0.0 }
        if {$net in $east} { set x2 [expr {$X + 0.20}] }
        set h [half $net]
        r metal2 $x1 [expr {$t - $h}] $x2 [expr {$t + $h}]
    }
}

proc pin {net} {
    global V
    set t [track $net]
    set x 0.0
    if {[info exists V($net)]} {
        set x [expr {[lindex [lsort -real $V($net)] 0] - 0.30}]
    }
    box ${x}um [expr {$t - 0.10}]um [expr {$x + 0.20}]um [expr {$t + 0.10}]um
    label $net c metal2
    port make
}
