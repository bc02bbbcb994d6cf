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

# v1 to v3 on a rail or line, Metal2 spread along it
proc v123 {x y m0 m1} {
    r m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    cut via1 $x $y
    r m2 $m0 [expr {$y - 0.105}] $m1 [expr {$y + 0.105}]
    cut via2 $x $y
    r m3 [expr {$x - 0.105}] [expr {$y - 0.35}] [expr {$x + 0.105}] [expr {$y + 0.35}]
    cut via3 $x $y
    r m4 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
}

# STACK: write driver, sense stage, precharge
set ys 20.35
set yp 32.80
box 0um 0um 0um 0um
getcell wdrv
box 0um ${ys}um 0um ${ys}um
getcell sense
box 0um ${yp}um 0um ${yp}um
getcell prech

# VDDP: the write driver's Metal4 strap up to the sense stage's Metal3 strap
r m4 1.345 19.9 1.555 24.145
r m4 0.88 23.855 1.555 24.145
cut via3 1.03 24.0

# VSS: the write driver's Metal3 strap up to the sense stage's bottom rail
r m3 0.305 17.2 0.515 20.655
r m1 0.26 20.395 0.56 20.605
r m2 0.105 20.395 0.805 20.605
cut via1 0.41 20.5
cut via2 0.41 20.5

# VDD: bottom rail, sense stage VDD line and precharge rail on Metal4
v123 2.28 0.15 1.70 2.44
v123 2.28 32.65 1.70 2.44
v123 2.28 34.95 1.70 2.44
r m3 1.70 0.045 2.385 0.255
r m4 2.175 0.0 2.385 1.10
r m4 2.175 0.90 2.625 1.10
r m4 2.415 0.90 2.625 32.45
r m4 2.175 32.25 2.625 32.45
r m4 2.175 32.25 2.385 35.10

# ISO: the write driver's row 5 to row 6 link up to the sense stage's ISO line
cut via2 0.90 4.0
r m3 0.795 3.65 1.005 4.35
cut via3 0.90 4.0
r m4 0.795 3.85 1.005 21.105
r m4 0.445 20.895 1.005 21.105
r m4 0.445 20.895 0.655 30.37
r m1 0.40 30.115 0.70 30.325
r m2 0.30 30.115 0.75 30.45
r m3 0.445 29.87 0.655 30.57
cut via1 0.55 30.22
cut via2 0.55 30.22
cut via3 0.55 30.22

# PINS
pin BL m2 2.65 0 2.85 0.5
pin D m1 0.9 18.48 1.5 18.64
pin DCAP m1 0 18.88 0.5 19.04
pin WDEN m1 0 12.66 0.5 12.82
pin ISO m1 0 6.48 0.5 6.64
pin VDD m1 0 0 0.5 0.3
pin VSS m1 0 17.05 0.5 17.35
pin VDDP m1 0 19.77 0.5 20.05
pin QLE m1 0 [expr {$ys + 1.03}] 0.3 [expr {$ys + 1.19}]
pin Q m1 1.6 [expr {$ys + 8.99}] 1.9 [expr {$ys + 9.15}]
pin PRE_N m1 0 [expr {$yp + 0.62}] 0.5 [expr {$yp + 0.78}]

select top cell
drc check
drc catchup
puts "DRC [drc listall why]"
writeall force
quit -noprompt
