v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

T {LIFT inverter} 40 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LIFT}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=LB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=LB}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=LIFT}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {current source, on while LIFT is high: 0.2 mA ss, 0.56 mA ff} 340 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPS l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=LB}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=VLIFT}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VDDP}
T {replica diode at N11's length and the source's current density: 0.62 V ss, 0.55 V ff; takes what the rows' lift sources and the written-0 columns leave} 640 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MDI l=0.13u w=20.0u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=3.4p ps=16.08u pd=13.4u}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VLIFT}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VLIFT}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {VLIFT to ground outside a write} 340 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 120 0 0 {name=l17 lab=VLIFT}
C {lab_pin.sym} 280 150 0 0 {name=l18 lab=LB}
C {lab_pin.sym} 320 180 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l20 lab=VSS}
T {VLIFT wire, 45 um of Metal3} 940 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CVL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l21 lab=VLIFT}
C {lab_pin.sym} 900 30 0 0 {name=l22 lab=VSS}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=VLIFT}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=LIFT}
C {iopin.sym} -300 -90 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -30 0 0 {name=p5 lab=VSS}
