load rowctl -force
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

set TRACKS {VSS VGA VGA VGA STBY_N md/hs/sp/xp sq/dp/gs VS VS VS VSB SU X DONE LN gx lx GN WL LIFT VLIFT VDD VDDP STBY gp}

# NMOS
# the WL gates and the ground switch sit at the east end, next to the row
tap p VSS
mos n 0.15 0.13 1 VS {VS md}; # clamp diodes, minimum
mos n 0.15 0.13 1 VS {md VGA}
mos n 0.15 0.13 1 STBY_N {VSS SU}
mos n 0.15 3.0 1 VS {VSS SU}
mos n 2.0 0.5 1 SU {VS VDD}
mos n 0.15 0.13 1 DONE {VSS SU}
mos n 0.15 2.0 1 VS {VSS X}
mos n 0.15 0.13 1 DONE {VSS X}
mos n 0.15 0.13 1 STBY_N {VSS DONE}
mos n 0.15 0.13 1 X {VSS DONE}
tap p VSS
mos n 2.0 0.13 1 LN {VS VSB}
mos n 2.0 0.13 1 VDDP {VSB hs}
mos n 2.0 0.13 1 STBY_N {hs VGA}
mos n 4.0 0.13 1 LIFT {gx VSS}
mos n 4.0 0.13 1 LIFT {lx VGA}
tap p VSS
mos n 2.0 0.13 20 STBY_N {gs VGA}; # footer side of the ground stack, 20 fingers of 2 um
mos n 2.0 0.13 20 GN {gs VS}
tap p VSS
mos n 4.0 0.13 1 WL {GN gx}
mos n 4.0 0.13 1 WL {LN lx}
mos n 0.15 0.13 1 STBY {VSS GN}
tap p VSS

# PMOS on VDDP
set X [expr {$X + 0.80}]
set w0 $X
tap n VDDP
mos p 1.0 0.13 1 STBY_N {VDDP sp}
mos p 1.0 0.13 1 VS {sp sq}
mos p 1.0 0.13 1 DONE {sq SU}
mos p 0.3 0.13 1 DONE {VDDP xp}
mos p 0.3 0.13 1 VS {xp X}
mos p 0.3 0.13 1 STBY_N {VDDP dp}
mos p 0.3 0.13 1 X {dp DONE}
mos p 2.0 0.13 1 STBY {VDDP gp}
mos p 2.0 0.13 1 LIFT {gp GN}
mos p 2.0 0.13 1 WL {gp GN}
r nwell [expr {$w0 - 0.15}] [expr {$Y0 - 0.40}] [expr {$X + 0.20}] [expr {$Y0 + 2.0 + 0.31}]

# PMOS on VDD
set X [expr {$X + 2.20}]
set w0 $X
tap n VDD
mos p 0.3 0.13 1 WL {VDD LN}
mos p 0.5 0.13 1 LIFT {VDD LN}
mos p 2.0 0.13 4 LN {VLIFT VS}; # lift switch, 8 um in 4 fingers
mos p 2.5 0.13 2 LN {VDDP VS}
r nwell [expr {$w0 - 0.15}] [expr {$Y0 - 0.40}] [expr {$X + 0.20}] [expr {$Y0 + 2.5 + 0.31}]

tracks {VGA STBY_N VLIFT STBY} {VSS VS VSB WL LIFT VDD VDDP}
foreach net {VS VSB WL LIFT VLIFT STBY STBY_N VGA VDDP VDD VSS} { pin $net }

writeall force
quit -noprompt
