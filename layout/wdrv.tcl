load wdrv -force
box -50um -50um 50um 50um
erase
erase labels

source ../../layout/strips.tcl

# v1 to v3 stacked, for the Metal4 strap
proc v123 {x y m0 m1} {
    r m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    r m2 $m0 [expr {$y - 0.105}] $m1 [expr {$y + 0.105}]
    r m3 [expr {$x - 0.105}] [expr {$y - 0.35}] [expr {$x + 0.105}] [expr {$y + 0.35}]
    r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    r m4 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    r via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# v1 and v2 on a rail, Metal2 landing spread along the rail between m0 and m1
proc v12r {x y m0 m1 {h 0.105}} {
    r m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    r m2 $m0 [expr {$y - $h}] $m1 [expr {$y + $h}]
    r m3 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

set xbl 2.75
set W 3.0
set H 20.35

# RAILS, WELLS AND TIES
pin VDD m1 0 0 $W 0.3
r nwell 0 0 $W 2.0
r nsd 0.3 0.55 0.9 0.85
r nsc 0.37 0.62 0.83 0.78
r m1 0.37 0.3 0.83 0.83
r m1 0 4.75 $W 5.2
r psd 0.2 4.9 1.1 5.2
r psc 0.27 4.97 1.03 5.13
r nwell 0 6.56 $W 9.81
r m1 0 8.36 $W 8.66
r nsd 0.3 7.5 0.75 7.8
r nsc 0.37 7.57 0.68 7.73
r m1 0.37 7.52 0.68 8.36
r m1 0 10.95 $W 11.25
r nwell 0 12.74 $W 15.64
r m1 0 13.95 $W 14.21
r nsd 2.35 13.9 2.75 14.25
r nsc 2.42 13.97 2.68 14.18
pin VSS m1 0 17.05 $W 17.35
r nwell 0 18.56 $W $H
pin VDDP m1 0 19.77 $W 20.05
r nsd 2.35 19.75 2.75 20.1
r nsc 2.42 19.82 2.68 20.03

# ROW 6: output stage, pull-up in its own VDD well
strip pdiff 1.46 1.50 -1 {c 1.0 - 1.0 c}
strip ndiff 1.20 3.67 1 {c 0.9 - 0.9 - 0.9 c}
gc 1.83 1.50 1.81 -0.085
gc 2.19 1.50 2.31
r poly 1.57 3.67 1.70 2.81
r poly 1.93 3.67 2.06 2.81
r poly 1.57 2.66 2.06 2.96
r pc 1.735 2.73 1.895 2.89
gc 2.29 3.67 3.36 0.085
r m1 1.53 0.52 1.69 0.3
r m1 1.27 4.55 1.43 4.75
pin ISO m1 0 1.73 $W 1.89
line 2.31 0.31 2.405
line 2.81 1.5 2.2
line 3.36 1.32 2.59
v1 $xbl 1.0
v1 $xbl 4.12
v1 0.46 2.31
v1 0.90 1.81
v1 1.74 3.36

# ROW 5: ND = NOR(ISO, ZN)
strip ndiff 1.02 5.85 -1 {c 0.15 c 0.3 c}
strip pdiff 1.02 7.38 1 {c 0.8 c 0.8 c}
r poly 1.39 5.85 1.52 7.38
r poly 1.96 5.85 2.09 7.38
gc 1.39 5.85 6.56
gc 1.96 5.85 7.07
r m1 1.09 5.83 1.25 5.2
r m1 2.23 5.83 2.39 5.2
r m1 1.09 8.16 1.25 8.36
line 6.16 1.59 2.46
line 6.56 0 $W
line 7.07 1.0 2.175
vc 1.74 5.85 -1
vc 2.31 7.38 1
v1 1.74 6.16
v1 2.31 6.16
v1 1.17 7.07
v1 0.90 6.56

# ROW 4: ZN = NAND(WDEN, XN)
strip pdiff 0.45 9.30 -1 {c 0.3 c 0.3 c}
strip ndiff 0.45 10.32 1 {c 0.45 c 0.45 c}
r poly 0.82 9.30 0.95 10.32
gc 0.82 9.30 10.01
r m1 0.52 9.08 0.68 8.66
r m1 1.66 9.08 1.82 8.66
r m1 1.05 10.34 1.29 10.75
r m1 0.52 10.75 0.68 10.95
line 9.61 1.0 1.9
line 10.01 0.735 2.48
vc 1.17 9.30 -1
vc 1.74 10.32 1
v1 1.17 9.61
v1 1.74 9.61
v1 2.33 10.01

# ROW 3: PUN = NAND(WDEN, X); WDEN poly runs on through row 4
strip ndiff 0.45 12.03 -1 {c 0.6 c 0.6 c}
strip pdiff 0.45 13.45 1 {c 0.3 c 0.3 c}
r poly 1.39 9.30 1.52 13.45
r poly 0.82 12.03 0.95 13.45
gc 0.82 12.03 13.14
gc 1.39 12.03 12.74
r m1 0.52 11.45 0.68 11.25
r m1 1.05 11.45 1.29 12.01
r m1 0.52 13.73 0.68 13.95
r m1 1.66 13.73 1.82 13.95
line 12.34 0.31 1.89
pin WDEN m1 0 12.66 $W 12.82
line 13.14 0.31 1.05
vc 1.74 12.03 -1
vc 1.17 13.45 1
v1 0.46 12.34
v1 1.17 12.34
v1 1.74 12.34
v1 0.46 13.14

# ROW 2: XN to X inverter and clocked feedback
strip pdiff 0.31 14.73 -1 {c 0.3 c 0.15 - 0.15 c}
strip ndiff 0.31 16.55 1 {c 0.15 c 0.15 - 0.15 c}
r poly 0.68 14.73 0.81 16.55
r poly 1.25 14.73 1.38 16.55
gc 0.68 14.73 15.44
gc 1.25 14.73 15.84 -0.085
gc 1.61 14.73 15.04 0.085
gc 1.61 16.55 16.24 0.085
r m1 0.95 14.45 1.11 14.21
r m1 0.95 16.83 1.11 17.05
line 15.04 1.35 1.91
line 15.44 0.595 2.065
line 15.84 0.31 1.38
line 16.24 0.88 1.91
foreach x {0.46 1.96} { vc $x 14.73 -1; vc $x 16.55 1 }
v1 1.50 15.04
v1 1.96 15.44
v1 0.46 15.84
v1 1.03 16.24
r m2 1.855 14.43 2.435 14.685

# ROW 1: DCAP inverter and the clocked D inverter
strip ndiff 0.31 17.85 -1 {c 0.15 c 0.15 - 0.15 c}
strip pdiff 0.31 19.27 1 {c 0.3 c 0.3 - 0.3 c}
r poly 0.68 17.85 0.81 19.27
r poly 1.25 17.85 1.38 19.27
gc 0.68 17.85 18.96
gc 1.25 17.85 18.56 -0.085
gc 1.61 17.85 18.16 0.085
gc 1.61 19.27 18.96 0.085
r m1 0.95 17.57 1.11 17.35
r m1 0.95 19.55 1.11 19.77
line 18.16 0.31 1.91
pin D m1 0.9 18.48 1.5 18.64
pin DCAP m1 0 18.88 $W 19.04
foreach x {0.46 1.96} { vc $x 17.85 -1; vc $x 19.27 1 }
v1 0.46 18.16
v1 1.50 18.16
v1 1.03 18.96

# BIT LINE AND VERTICALS
pin BL m2 [expr {$xbl - 0.1}] 0 [expr {$xbl + 0.1}] 4.35
m2v 0.46 2.31 12.34
m2v 0.90 1.81 6.56
m2v 1.74 3.36 6.16
m2v 2.31 6.16 7.53
m2v 1.17 7.07 9.61
m2v 1.74 9.61 10.47
m2v 2.33 10.01 14.58
m2v 1.17 12.34 13.60
m2v 1.74 11.88 12.34
m2v 0.46 13.14 16.70
m2v 1.96 14.58 19.42
m2v 1.50 15.04 18.16
m2v 1.03 16.24 18.96
m2v 0.46 17.70 19.42

# VSS on Metal3, VDDP on Metal4
v12r 0.41 17.20 0.105 0.715 0.12
v12r 1.25 11.10 0.90 1.60
v12r 2.25 4.975 2.055 2.44 0.19
r m3 0.305 11.0 0.515 17.30
r m3 0.305 11.0 1.355 11.2
r m3 1.145 4.87 1.355 11.2
r m3 1.145 4.87 2.355 5.08
v123 2.09 2.81 1.50 2.24
v123 2.09 8.51 1.74 2.44
v123 1.45 14.08 1.0 1.70
v123 1.45 19.91 1.0 1.70
r m4 1.985 2.66 2.195 8.66
r m4 1.345 8.405 2.195 8.615
r m4 1.345 8.405 1.555 20.06

writeall force
quit -noprompt
