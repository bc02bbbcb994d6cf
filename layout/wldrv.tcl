load wldrv -force
box -2000um -2000um 2000um 2000um
select area
delete
snap internal

source ../../layout/devline.tcl

# device line start, channel and track pitch
set Y0 0.60
set X 0.40
set CH 5.20
set PITCH 0.42
array set V {}

# same slots as rowctl for the nets they share, so the row joins them straight across
set TRACKS {VSS INB IN LB ISO w1 - - - - - - - - - - - - WL LIFT - VDD VDDP -}

# NMOS
tap p VSS
mos n 0.8 0.13 1 IN {VSS INB}
mos n 0.8 0.13 1 INB {VSS WL}
mos n 0.15 0.13 1 ISO {VSS WL}
mos n 0.15 0.13 1 LIFT {VSS LB}
mos n 0.55 0.4 1 LB {VSS WL}
tap p VSS

# PMOS on VDDP
set X [expr {$X + 0.80}]
set w0 $X
tap n VDDP
mos p 1.6 0.13 1 IN {VDDP INB}
mos p 4.0 0.13 1 ISO {VDDP w1}
mos p 4.0 0.13 1 INB {w1 WL}
mos p 0.3 0.13 1 LIFT {VDDP LB}
r nwell [expr {$w0 - 0.15}] [expr {$Y0 - 0.40}] [expr {$X + 0.20}] [expr {$Y0 + 4.0 + 0.31}]

tracks {VSS WL LIFT VDD VDDP IN ISO} {VSS WL VDD}
foreach net {WL IN LIFT ISO VDDP VDD VSS} { pin $net }

writeall force
quit -noprompt
