load sense -force
box -50um -50um 50um 50um
erase
erase labels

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

# column tracks
set xsn 0.46
set xln 1.03
set xqlb 1.60
set xqle 2.07
set xq 2.29
set xbl 2.75
set W 3.0

# RAILS AND WELLS
pin VSS m1 0 0 $W 0.3
r nwell 0 1.4 $W 5.6
r m1 0 3.5 $W 3.8
r nsd 2.0 3.5 2.6 3.8
r nsc 2.07 3.57 2.53 3.73
r m1 0 7.44 $W 7.89
r psd 0.12 7.59 1.0 7.89
r psc 0.19 7.66 0.93 7.82
r nwell 0 9.5 $W 12.2
pin VDDP m1 0 11.58 $W 11.98
r nsd 0.3 11.63 0.75 11.93
r nsc 0.37 11.7 0.68 11.86
pin VDD m1 0 12.2 $W 12.4

# ROW A: BL inverter (its trip sets the read) and the QLE inverter
strip ndiff 0.31 0.80 -1 {c 0.15 c 0.15 c}
strip pdiff 0.31 1.82 1 {c 1.5 c 0.3 c}
r poly 0.68 0.80 0.81 1.82
r poly 1.25 0.80 1.38 1.82
gc 0.68 0.80 1.51
gc 1.25 0.80 1.11
r m1 0.95 0.78 1.11 0.3
r m1 0.95 3.30 1.11 3.5
line 1.11 0 $W
line 1.51 0.595 2.9
v1 $xbl 1.51
v1 $xqle 1.11
foreach x [list $xsn $xqlb] { vc $x 0.80 -1; vc $x 1.82 1 }

# ROW B: transmission gate, LN to LB inverter and clocked feedback
strip pdiff 0.31 4.42 -1 {c 0.3 c 0.15 - 0.15 c 0.15 c}
strip ndiff 0.31 6.94 1 {c 0.3 c 0.15 - 0.15 c 0.15 c}
gc 0.68 4.42 4.73
gc 0.68 6.94 5.23
gc 1.25 4.42 5.23 -0.085
gc 1.25 6.94 5.73 -0.085
r poly 1.61 4.42 1.74 6.94
gc 1.61 4.42 6.63 0.085
r poly 2.18 4.42 2.31 6.94
gc 2.18 4.42 6.13 -0.12
r m1 1.88 3.8 2.04 4.40
r m1 1.88 6.96 2.04 7.44
r m1 2.45 4.40 2.61 6.96
line 4.73 0.595 1.75
line 5.23 0.595 2.22
line 5.73 1.08 1.75
line 6.13 0.88 2.255
line 6.63 1.61 2.61
foreach x [list $xsn $xln] { vc $x 4.42 -1; vc $x 6.94 1 }
v1 $xqlb 4.73
v1 $xqlb 5.73
v1 $xqle 5.23
v1 $xln 6.13

# ROW C: Q = NOR(LN, ISO)
strip ndiff 1.0 8.76 -1 {c 0.15 c 0.6 c}
strip pdiff 1.0 10.18 1 {c 1.2 c 1.2 c}
r poly 1.37 8.76 1.50 10.18
r poly 1.94 8.76 2.07 10.18
gc 1.37 8.76 9.87
gc 1.94 8.76 9.47
r m1 1.07 8.74 1.23 7.89
r m1 2.21 8.74 2.37 7.89
r m1 1.64 8.74 1.80 9.07
r m1 1.07 11.36 1.23 11.58
line 9.07 1.6 2.45
line 9.47 0.88 2.135
pin ISO m1 0 9.79 $W 9.95
v1 $xln 9.47
v1 $xq 9.07
vc $xq 10.18 1

# BIT LINE AND VERTICALS
pin BL m2 [expr {$xbl - 0.1}] 0 [expr {$xbl + 0.1}] 12.45
m2v $xsn 0.65 7.09
m2v $xqlb 0.65 5.73
m2v $xqle 1.11 5.23
m2v $xln 4.27 9.47
m2v $xq 9.07 10.33

# supply straps on Metal3
v12 2.19 0.15
v12 2.19 7.665
r m3 2.09 0.15 2.29 7.665
v12 1.03 3.65
v12 1.03 11.78
r m3 0.93 3.65 1.13 11.78

# PINS ON THE LINES
box 0um 1.03um 0.3um 1.19um
label QLE c m1
port make
box 1.6um 8.99um 1.9um 9.15um
label Q c m1
port make

select top cell
drc check
drc catchup
puts "DRC [drc listall why]"
writeall force
quit -noprompt
