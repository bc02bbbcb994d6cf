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
set XW 0.0
set XR [expr {$XW + [width wldrv] + 1.0}]
set R  [expr {$XR + [width rowctl]}]
set XB [expr {$R + 5.0}]
place wldrv $XW
place rowctl $XR
for {set i 0} {$i < 16} {incr i} {
    # odd cells mirrored about their centre (the bitcell's outline is symmetric)
    place bitcell [expr {$XB + 3.0 * $i}] [expr {$i % 2}]
}
load rowcrit

# SHARED TRACKS wldrv to rowctl
foreach k {0 19 20 22 23} { wire2 $k -1.0 [expr {$R + 0.40}] }

# ROW RAILS
# one Metal3 column a rail in the gap; lower rails leave further left so no column crosses a rail
set rails {
    VS  6  m1 0.48  0.68
    VSS 0  m1 0.00  0.30
    WL  19 m3 1.30  1.60
    VSB 7  m3 2.135 2.435
    VDD 22 m1 4.60  4.90
}
set c 0
foreach {net k layer y1 y2} $rails {
    set x [expr {$R + 0.80 + 0.80 * $c}]
    set yt [slot $k]
    set ym [expr {($y1 + $y2) / 2.0}]
    wire2 $k $XR [expr {$x + 0.15}]
    r via2 [expr {$x - 0.10}] [expr {$yt - 0.10}] [expr {$x + 0.10}] [expr {$yt + 0.10}]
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
    incr c
}

# PORTS
wire2 2 -1.0 [expr {$XR - 1.0}]
wire2 4 -1.0 [expr {$XR - 1.0}]
foreach k {1 2 21 24} { wire2 $k $XR [expr {$R + 0.40}] }
foreach {net k} {WLIN 2 ISO 4 LIFT 20 VDDP 23 VDD 22 VSS 0} {
    set y [slot $k]
    pin $net metal2 -1.0 [expr {$y - 0.10}] -0.8 [expr {$y + 0.10}]
}
foreach {net k} {VGA 1 STBY_N 2 VLIFT 21 STBY 24} {
    set y [slot $k]
    pin $net metal2 $R [expr {$y - 0.10}] [expr {$R + 0.40}] [expr {$y + 0.10}]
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
