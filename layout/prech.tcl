load prech -force
box -50um -50um 50um 50um
erase
erase labels
proc r {layer x0 y0 x1 y1} { box ${x0}um ${y0}um ${x1}um ${y1}um; paint $layer }
proc pin {name layer x0 y0 x1 y1} { r $layer $x0 $y0 $x1 $y1; label $name c $layer; port make }

# WELL AND TIE
r nwell 0 0.4 3.0 2.6
r nsd 0.4 2.0 1.2 2.3
r nsc 0.47 2.07 1.13 2.23

# PRECHARGE PMOS 0.5/0.13
r pdiff 1.46 1.0 2.27 1.5
r poly 1.8 0.7 1.93 1.68
r pdc 1.53 1.07 1.69 1.43
r pdc 2.04 1.07 2.20 1.43
r m1 1.53 1.02 1.69 2.3
r m1 2.04 1.02 2.20 1.48

# gate contact
r poly 1.715 0.55 2.015 0.85
r pc 1.785 0.62 1.945 0.78

# drain to BL
r m1 2.04 1.10 2.855 1.40
r via1 2.65 1.15 2.85 1.35

# RAILS AND PINS
pin VDD m1 0 1.95 3.0 2.35
pin PRE_N m1 0 0.62 3.0 0.78
pin BL m2 2.65 0 2.85 2.95

writeall force
quit -noprompt
