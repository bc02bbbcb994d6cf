load footer -force
box -50um -50um 200um 200um
erase
erase labels
foreach use [cellname list childinst footer] { select cell $use; delete }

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

# SERIES FOOTER: two 40 um NMOS, 20 fingers of 2 um each
set x0 0.3
pin VSS m1 0 0 12.3 0.5
r psd 0.4 0.1 11.9 0.4
r psc 0.47 0.17 11.83 0.33
set g {}
for {set k 0} {$k < 20} {incr k} { lappend g c 2.0 }
lappend g c
strip ndiff $x0 2.8 -1 $g
strip ndiff $x0 3.42 1 $g
for {set k 0} {$k < 20} {incr k} {
    set gx [expr {$x0 + 0.37 + $k * 0.57}]
    r poly $gx 2.8 [expr {$gx + 0.13}] 3.42
    gc $gx 2.8 3.11
}
for {set k 0} {$k <= 20} {incr k} {
    set cx [expr {$x0 + ($k == 0 ? 0.07 : 0.64 + ($k - 1) * 0.57)}]
    set xc [expr {$cx + 0.08}]
    if {$k % 2 == 0} {
        r m1 $cx 0.82 [expr {$cx + 0.16}] 0.5
        r m1 $cx 5.40 [expr {$cx + 0.16}] 5.62
    } else {
        vc $xc 2.8 -1
        vc $xc 3.42 1
        m2v $xc 2.65 3.57
    }
}
r m2 [expr {$x0 + 0.615}] 3.005 [expr {$x0 + 11.445}] 3.215
pin STBY_N m1 0 3.03 12.3 3.19
pin VGA m1 0 5.62 13.6 6.12

# HIGH-RESISTANCE BANK: 34 kit segments of 150 um in series
set segments 34
set pitch 1.4
set xr 14.5
set yr 1.5
set seglen 150.0
# Magic writes rhigh without its EXTBlock and nSD layers, so the segment is the kit's KLayout
# PCell, read in read-only so that its GDS is written back as drawn.
exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd l=$seglen -r ../../layout/rhigh_segment.py
gds readonly true
gds read rhigh_segment.gds
load footer
for {set i 0} {$i < $segments} {incr i} {
    box [expr {$xr + $i * $pitch}]um ${yr}um [expr {$xr + $i * $pitch}]um ${yr}um
    getcell rhigh_segment child 0 0
}
set ybot [expr {$yr - 0.41}]
set ytop [expr {$yr + $seglen + 0.15}]
for {set i 0} {$i < $segments - 1} {incr i} {
    set xa [expr {$xr + $i * $pitch + 0.02}]
    set xb [expr {$xa + $pitch + 0.46}]
    if {$i % 2 == 0} { r m1 $xa $ytop $xb [expr {$ytop + 0.26}] } else { r m1 $xa $ybot $xb [expr {$ybot + 0.26}] }
}

# bank ends to VGA and VSS
r m1 13.3 [expr {$ybot}] 13.6 6.12
r m1 13.3 $ybot [expr {$xr + 0.48}] [expr {$ybot + 0.26}]
set xl [expr {$xr + ($segments - 1) * $pitch}]
r m1 12.3 0 [expr {$xl + 0.48}] 0.5
r m1 [expr {$xl + 0.02}] 0 [expr {$xl + 0.48}] [expr {$ybot + 0.26}]

select top cell
drc check
drc catchup
puts "DRC [drc listall why]"
writeall force
quit -noprompt
