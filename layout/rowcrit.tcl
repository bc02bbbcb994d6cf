load rowcrit -force
box -2000um -2000um 2000um 2000um
select area
delete
snap internal

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc place {cell x {flip 0}} {
    box ${x}um 0um ${x}um 0um
    getcell $cell child 0 0
    if {$flip} { sideways }
}

proc width {cell} {
    load $cell
    select top cell
    set b [box values]
    load rowcrit
    return [lindex $b 2]
}

# leaf tracks: Metal2 at CH + slot x PITCH in wldrv and rowctl
set CH 5.20
set PITCH 0.42
proc slot {k} { global CH PITCH; return [expr {$CH + $k * $PITCH}] }
proc wire2 {k x1 x2} {
    set y [slot $k]
    r metal2 $x1 [expr {$y - 0.10}] $x2 [expr {$y + 0.10}]
}

# PLACEMENT
# rowctl, then wldrv next to the row so that WL stays short
set XC 0.0
set XW [expr {$XC + [width rowctl] + 1.0}]
set R  [expr {$XW + [width wldrv]}]
set XB [expr {$R + 5.0}]
place rowctl $XC
place wldrv $XW
for {set i 0} {$i < 16} {incr i} {
    # odd cells mirrored about their centre (the bitcell's outline is symmetric)
    place bitcell [expr {$XB + 3.0 * $i}] [expr {$i % 2}]
}
load rowcrit

# SHARED TRACKS rowctl to wldrv
foreach k {0 18 19 21 22} { wire2 $k [expr {$XW - 1.5}] [expr {$XW + 0.5}] }

# ROW RAILS
# one Metal3 column a rail in the gap; lower rails leave further left so no column crosses a rail.
# VS takes three slots and two vias, since all sixteen read currents return through it.
set rails {
    VS  {7 8 9}  m1 0.48  0.68
    VSS {0}      m1 0.00  0.26
    WL  {18}     m3 1.30  1.60
    VSB {10}     m3 2.135 2.435
    VDD {21}     m1 4.60  4.90
}
set c 0
foreach {net ks layer y1 y2} $rails {
    set x [expr {$R + 0.80 + 0.80 * $c}]
    set yt [slot [lindex $ks end]]
    set ym [expr {($y1 + $y2) / 2.0}]
    set y0 [slot [lindex $ks 0]]
    set h [expr {[llength $ks] > 1 ? 0.08 : 0.10}]
    r metal2 [expr {$XW - 1.5}] [expr {$y0 - $h}] [expr {$x + 0.15}] [expr {$yt + $h}]
    set yc [expr {($y0 + $yt) / 2.0}]
    foreach y [expr {[llength $ks] > 1 ? [list [expr {$yc - 0.21}] [expr {$yc + 0.21}]] : $yc}] {
        r via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }
    r metal3 [expr {$x - 0.15}] [expr {$ym - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    if {$layer eq "m3"} {
        r metal3 [expr {$x - 0.15}] $y1 [expr {$XB + 0.10}] $y2
    } else {
        r via2 [expr {$x - 0.10}] [expr {$ym - 0.10}] [expr {$x + 0.10}] [expr {$ym + 0.10}]
        r metal2 [expr {$x - 0.15}] [expr {$ym - 0.25}] [expr {$x + 0.15}] [expr {$ym + 0.25}]
        r via1 [expr {$x - 0.10}] [expr {$ym - 0.10}] [expr {$x + 0.10}] [expr {$ym + 0.10}]
        r metal1 [expr {$x - 0.145}] [expr {min($y1, $ym - 0.105)}] [expr {$x + 0.145}] [expr {max($y2, $ym + 0.105)}]
        r metal1 $x $y1 [expr {$XB + 0.10}] $y2
    }
    if {$net eq "VS"} {
        r via3 [expr {$x - 0.10}] 0.80 [expr {$x + 0.10}] 1.00
        r metal4 [expr {$x - 0.15}] 0.55 [expr {$XB + 0.10}] 1.25
    }
    incr c
}

# PORTS
foreach {net k x} [list WLIN 2 $XW ISO 4 $XW VGA 2 $XC STBY_N 4 $XC VLIFT 20 $XC STBY 23 $XC \
        LIFT 19 [expr {$XW - 0.8}] VDDP 22 [expr {$XW - 0.8}] VDD 21 [expr {$XW - 0.8}] VSS 0 [expr {$XW - 0.8}]] {
    set y [slot $k]
    r metal2 $x [expr {$y - 0.10}] [expr {$x + 0.20}] [expr {$y + 0.10}]
    pin $net metal2 $x [expr {$y - 0.10}] [expr {$x + 0.20}] [expr {$y + 0.10}]
}
for {set i 0} {$i < 16} {incr i} {
    set x [expr {$XB + 3.0 * $i + ($i % 2 ? 2.195 : 0.545)}]
    r metal2 $x 4.5 [expr {$x + 0.26}] 5.0
    pin BL$i metal2 $x 4.5 [expr {$x + 0.26}] 5.0
}

# far-end probes (not ports)
set xf [expr {$XB + 46.0}]
box ${xf}um 1.30um [expr {$xf + 0.4}]um 1.60um
label WL c metal3
box ${xf}um 0.48um [expr {$xf + 0.4}]um 0.68um
label VS c metal1

writeall force
quit -noprompt
