load colcrit -force
box -50um -50um 50um 50um
erase
erase labels
foreach use [cellname list childinst colcrit] { select cell $use; delete }

proc r {layer x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}
proc pin {name layer x0 y0 x1 y1} { r $layer $x0 $y0 $x1 $y1; label $name c $layer; port make }
proc cut {layer x y} { r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# STACK: write driver upside down (its output stage on top), sense stage, precharge
# The write driver is flipped so that the bit line stops at its output stage, 20 um of Metal2
# shorter than running it through the whole driver.
set yw 20.35
set ys 20.65
set yp 33.10
box 0um 0um 0um 0um
getcell wdrv v
box 0um ${ys}um 0um ${ys}um
getcell sense
box 0um ${yp}um 0um ${yp}um
getcell prech

# BL across the gap between the driver's VDD rail and the sense stage's VSS rail
r m2 2.65 [expr {$yw - 0.05}] 2.85 [expr {$ys + 0.05}]

# VDDP: the write driver's Metal4 strap up to the sense stage's Metal3 strap
r m4 1.60 17.48 2.195 17.69
r m4 1.60 17.48 1.81 24.445
r m4 0.88 24.155 1.81 24.445
cut via3 1.03 24.30

# VSS: the write driver's Metal3 strap up to the sense stage's bottom stack
r m3 1.345 15.27 1.555 20.95
r m2 1.30 20.695 2.44 20.905
cut via2 1.45 20.80

# VDD: the driver's VDD rail, the sense stage's VDD line and the precharge rail on Metal4
proc vdd {y} {
    r m1 2.13 [expr {$y - 0.105}] 2.43 [expr {$y + 0.105}]
    cut via1 2.28 $y
    r m2 1.70 [expr {$y - 0.105}] 2.44 [expr {$y + 0.105}]
    cut via2 2.28 $y
    cut via3 2.28 $y
    r m4 2.175 [expr {$y - 0.15}] 2.615 [expr {$y + 0.15}]
}
vdd 20.20
r m3 1.77 20.05 2.385 20.35
vdd 32.95
r m3 2.175 32.60 2.385 33.30
vdd 35.25
r m3 2.175 34.90 2.385 35.60
r m4 2.405 20.05 2.615 35.40

# ISO: the write driver's row 5 to row 6 link up to the sense stage's ISO line
cut via2 0.90 16.35
r m3 0.795 16.0 1.005 16.7
cut via3 0.90 16.35
r m4 0.795 16.2 1.005 22.105
r m4 0.445 21.895 1.005 22.105
r m4 0.445 21.895 0.655 30.77
r m1 0.40 30.415 0.70 30.625
r m2 0.30 30.415 0.75 30.75
r m3 0.445 30.17 0.655 30.87
cut via1 0.55 30.52
cut via2 0.55 30.52
cut via3 0.55 30.52

# PINS
pin BL m2 2.65 $yw 2.85 $ys
pin D m1 0.9 1.71 1.5 1.87
pin DCAP m1 0 1.31 0.5 1.47
pin WDEN m1 0 7.53 0.5 7.69
pin ISO m1 0 13.71 0.5 13.87
pin VDD m1 0 20.05 0.5 20.35
pin VSS m1 0 3.0 0.5 3.3
pin VDDP m1 0 0.30 0.5 0.58
pin QLE m1 0 [expr {$ys + 1.03}] 0.3 [expr {$ys + 1.19}]
pin Q m1 1.6 [expr {$ys + 8.99}] 1.9 [expr {$ys + 9.15}]
pin PRE_N m1 0 [expr {$yp + 0.62}] 0.5 [expr {$yp + 0.78}]

writeall force
quit -noprompt
