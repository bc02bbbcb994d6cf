proc r {layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}
proc pin {name layer x0 y0 x1 y1} { r $layer $x0 $y0 $x1 $y1; label $name c $layer; port make }

# Diffusion strip from x0 along x, its gap-side edge at ye, growing by dir (1 up, -1 down).
# Items: c (contacted section), - (shared uncontacted node) or a gate width.
# Gates sit 0.14 from contacts so that narrow gates can step out to a 0.3 um contact landing.
proc strip {t x0 ye dir items} {
    set ct [expr {$t eq "ndiff" ? "ndc" : "pdc"}]
    set n [llength $items]
    set x $x0
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {$it eq "c"} {
            set h 0.3
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $n && [string is double [lindex $items $j]]} { set h [expr {max($h, [lindex $items $j])}] }
            }
            set len [expr {($i == 0 || $i == $n - 1) ? 0.37 : 0.44}]
            set xa [expr {$i == 0 ? $x : $x + 0.07}]
            set xb [expr {$i == $n - 1 ? $x + $len : $x + $len - 0.07}]
            set cx [expr {$i == 0 ? $x + 0.07 : $x + 0.14}]
            r $t $xa $ye $xb [expr {$ye + $dir * $h}]
            r $ct $cx [expr {$ye + $dir * 0.07}] [expr {$cx + 0.16}] [expr {$ye + $dir * ($h - 0.07)}]
            r m1 $cx [expr {$ye + $dir * 0.02}] [expr {$cx + 0.16}] [expr {$ye + $dir * ($h - 0.02)}]
        } elseif {$it eq "-"} {
            set len 0.23
            r $t $x $ye [expr {$x + $len}] [expr {$ye + $dir * [lindex $items [expr {$i - 1}]]}]
        } else {
            set len 0.13
            r $t [expr {$x - 0.07}] $ye [expr {$x + 0.2}] [expr {$ye + $dir * $it}]
            r poly $x [expr {$ye - $dir * 0.18}] [expr {$x + 0.13}] [expr {$ye + $dir * ($it + 0.18)}]
        }
        set x [expr {$x + $len}]
    }
}

# gate at gx extended to a poly contact on the line at y; off shifts the landing sideways
proc gc {gx ye y {off 0}} {
    r poly $gx $ye [expr {$gx + 0.13}] $y
    set xc [expr {$gx + 0.065 + $off}]
    r poly [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] [expr {$y + 0.15}]
    r pc [expr {$xc - 0.08}] [expr {$y - 0.08}] [expr {$xc + 0.08}] [expr {$y + 0.08}]
    r m1 [expr {$xc - 0.13}] [expr {$y - 0.08}] [expr {$xc + 0.13}] [expr {$y + 0.08}]
}

# via1 centred at x y, Metal1 landing along x, Metal2 landing along y
proc v1 {x y} {
    r m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    r m2 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via1 and via2 stacked, for the Metal3 straps
proc v12 {x y} {
    v1 $x $y
    r m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    r m3 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via1 on a contact landing, its Metal1 grown to the minimum area away from the gap
proc vc {x ye dir} {
    set y [expr {$ye + $dir * 0.15}]
    r m1 [expr {$x - 0.15}] [expr {$ye + $dir * 0.01}] [expr {$x + 0.15}] [expr {$ye + $dir * 0.32}]
    r m2 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc line {y x0 x1} { r m1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}] }
proc m2v {x y0 y1} { r m2 [expr {$x - 0.105}] $y0 [expr {$x + 0.105}] $y1 }
