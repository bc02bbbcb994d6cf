load bitcell -force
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

# VS and VDD sources on the edge at x = 0, VSB and VDD on the edge at x = 3.0.
# Edge contacts and vias are drawn whole in both mirrored neighbours, since half a cut draws none.

# RAILS
# VSS edge shared with the row below: contacts 0.18 apart and rails 0.22 apart (M1.e) across it
r psd    0 0 3.0 0.32
r psc    0.30 0.09 0.46 0.25
r psc    1.42 0.09 1.58 0.25
r metal1 0 0 3.0 0.26
r metal1 0 0.48 3.0 0.68
r nwell  -0.46 2.87 3.46 5.14
r nsd    0 4.60 3.0 4.90
r nsc    0.30 4.67 0.46 4.83
r nsc    1.42 4.67 1.58 4.83
r metal1 0 4.60 3.0 4.90

# N11, N13 (A node and the access leg)
r ndiff  -0.15 2.06 0.72 2.51
r ndiff  0.45 0.86 0.90 2.51
r ndc    -0.08 2.205 0.08 2.365
r ndc    0.49 2.205 0.65 2.365
r ndc    0.595 0.93 0.755 1.09

# N12
r ndiff  2.28 2.06 3.15 2.56
r ndc    2.35 2.205 2.51 2.365
r ndc    2.92 2.205 3.08 2.365

# P11, P12 (W 0.15 under the gate, widened at the contacts)
r pdiff  -0.15 3.225 0.15 3.525
r pdiff  0.15 3.30 0.79 3.45
r pdiff  0.79 3.225 1.09 3.525
r pdiff  1.41 3.225 1.71 3.525
r pdiff  1.71 3.30 2.85 3.45
r pdiff  2.85 3.225 3.15 3.525
r pdc    -0.08 3.295 0.08 3.455
r pdc    0.86 3.295 1.02 3.455
r pdc    1.48 3.295 1.64 3.455
r pdc    2.92 3.295 3.08 3.455

# WL poly, N13 gate 0.5 long
r poly   0 1.20 3.0 1.70

# B gate: N11 0.13, P11 0.5, over to the B contact
r poly   0.22 1.88 0.35 2.75
r poly   0.22 2.75 0.72 4.41
r poly   0.22 4.11 1.71 4.41
r pc     1.48 4.18 1.64 4.34

# A gate: N12 0.13, P12 1.0, over to the A contact
r poly   2.65 1.88 2.78 2.75
r poly   1.78 2.75 2.78 3.93
r poly   0.90 3.63 2.78 3.93
r pc     0.97 3.70 1.13 3.86

# A and B in Metal1
r metal1 0.49 2.155 0.65 3.0
r metal1 0.49 2.84 1.02 3.0
r metal1 0.86 2.84 1.02 3.505
r metal1 0.86 3.325 1.13 3.91
r metal1 2.35 2.155 2.51 3.0
r metal1 1.48 2.84 2.51 3.0
r metal1 1.48 2.84 1.64 4.39

# source stubs
r metal1 -0.08 0.48 0.08 2.415
r metal1 -0.08 3.245 0.08 4.90
r metal1 2.92 3.245 3.08 4.90

# VSB up to its Metal3 rail
r metal1 2.85 2.135 3.15 2.435
r via1   2.90 2.185 3.10 2.385
r metal2 2.85 2.035 3.15 2.535
r via2   2.90 2.185 3.10 2.385
r metal3 -0.15 2.135 3.15 2.435

# VS strap in Metal4, stacked on the VS stub at the edge
r metal1 -0.105 0.48 0.105 1.045
r via1   -0.10 0.80 0.10 1.00
r metal2 -0.15 0.65 0.15 1.15
r via2   -0.10 0.80 0.10 1.00
r metal3 -0.15 0.60 0.15 1.09
r via3   -0.10 0.80 0.10 1.00
r metal4 -0.15 0.55 3.15 1.25

# WL strap in Metal3
r pc     1.72 1.37 1.88 1.53
r metal1 1.65 1.30 1.95 1.60
r via1   1.70 1.35 1.90 1.55
r metal2 1.65 1.20 1.95 1.70
r via2   1.70 1.35 1.90 1.55
r metal3 0 1.30 3.0 1.60

# BL in Metal2
r metal1 0.525 0.86 0.825 1.16
r via1   0.575 0.91 0.775 1.11
r metal2 0.545 0 0.805 5.14

# PORTS
pin BL  metal2 0.545 4.5 0.805 5.0
pin WL  metal3 2.2 1.30 2.6 1.60
pin VS  metal1 1.0 0.48 1.4 0.68
pin VSB metal3 1.0 2.135 1.4 2.435
pin VDD metal1 1.0 4.60 1.4 4.90
pin VSS metal1 1.0 0 1.4 0.26

writeall force
quit -noprompt
