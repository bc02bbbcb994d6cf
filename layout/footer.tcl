load footer -force
box -50um -50um 200um 200um
erase
erase labels
foreach use [cellname list childinst footer] { select cell $use; delete }

source ../../layout/strips.tcl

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

writeall force
quit -noprompt
