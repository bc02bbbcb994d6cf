v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {liftgen: the shared write-lift rail VLIFT for the selected row's VS (R1, R2). While LIFT is high VLIFT is VDDP through a wide PMOS switch; otherwise a small NMOS holds it at ground. The row's own lift switch (rowctl) passes it to VS.} -300 -420 0 0 0.25 0.25 {}
T {ports: VLIFT LIFT VDDP VDD VSS. LIFT from the sequencer on VDDP; VDDP is off in standby, so nothing here is powered then (VLIFT floats low, the rows' lift switches are off).} -300 -390 0 0 0.25 0.25 {}
T {level: VDDP, not a replica-biased follower. An NMOS follower from VDDP gives VDDP - Vtn(body); at ss, 1.08 V, -40 C it sources 27 nA/um at 0.6 V against INV2's trip V_T2 = 0.53 V, so no follower reaches V_T2 + 3 sigma there. A written 0's current is set by N13 in saturation (30 uA ss .. 73 uA ff a column, nearly flat for VS above 0.6 V), and its node A rests at 0.18 V (ss) .. 0.33 V (ff) with VS at VDD: below V_T2 - 3 sigma without a lower level. Sizes: from fifteen written-0 columns, 1.1 mA at ff.} -300 -360 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VLIFT}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=LIFT}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
T {LIFT inverter on VDDP, 2/1 um: drives the 32 um switch gate (about 40 fF) in about 60 ps} 0 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=LIFT}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=LB}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=LB}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=LIFT}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l13 lab=VSS}
T {lift switch PMOS 32 um (16 fingers): 1.1 mA of fifteen written-0 columns at ff with about 0.1 V drop; in series with the row's 8 um lift PMOS} 300 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPS l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=VDDP}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=LB}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=VLIFT}
C {lab_pin.sym} 320 0 0 0 {name=l17 lab=VDDP}
T {pull-down 1 um: VLIFT at ground outside a write (row lift switches then see 0); off in standby (VDDP = 0)} 300 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 70 0 0 {name=l18 lab=VLIFT}
C {lab_pin.sym} 280 100 0 0 {name=l19 lab=LB}
C {lab_pin.sym} 320 130 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l21 lab=VSS}
T {VLIFT wire: Metal3 along the sixteen rows' controllers (about 45 um) -> 10 fF} 600 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CVL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l22 lab=VLIFT}
C {lab_pin.sym} 600 30 0 0 {name=l23 lab=VSS}
