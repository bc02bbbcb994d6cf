load sense -force
box -50um -50um 50um 50um
erase
erase labels

source ../../layout/strips.tcl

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

writeall force
quit -noprompt
