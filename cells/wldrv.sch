v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

T {INPUT INVERTER} 0 -100 0 0 0.2 0.2 {}
T {drives the 4 um pull-up and 0.8 um pull-down} 40 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {WL DRIVER} 300 -100 0 0 0.2 0.2 {}
T {cuts the pull-up under iso (gate on VDD, off whatever VDDP does)} 340 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPI l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=ISO}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=w1}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VDDP}
T {two-high 4 um: WL (16 access gates, about 40 fF) to 50% in 0.2 ns at ss} 340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MPW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 120 0 0 {name=l13 lab=w1}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 320 180 0 0 {name=l15 lab=WL}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=VDDP}
T {WL falls before precharge} 340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNW l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=INB}
C {lab_pin.sym} 320 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l20 lab=VSS}
T {always-on keeper, minimum for its gate current} 640 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=ISO}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=VSS}
T {READ ASSIST} 900 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MLP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=LIFT}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=LB}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MLN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 120 0 0 {name=l29 lab=LB}
C {lab_pin.sym} 880 150 0 0 {name=l30 lab=LIFT}
C {lab_pin.sym} 920 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 150 0 0 {name=l32 lab=VSS}
T {read leak against the pull-up: WL 0.15-0.18 V under VDDP in a read at ff, off in a write (LIFT)} 1240 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MRD l=0.4u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.187p ad=0.187p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1220 120 0 0 {name=l33 lab=WL}
C {lab_pin.sym} 1180 150 0 0 {name=l34 lab=LB}
C {lab_pin.sym} 1220 180 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l36 lab=VSS}
C {opin.sym} -300 -150 0 0 {name=p1 lab=WL}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=IN}
C {ipin.sym} -300 -90 0 0 {name=p3 lab=LIFT}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=ISO}
C {iopin.sym} -300 -30 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p7 lab=VSS}
