v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.228p ps=3.08u pd=2.78u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=p1}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
T {2-stack 1.2 um: WL enable edge (rise)} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.228p ad=0.408p ps=2.78u pd=3.08u}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 440 -30 0 0 {name=l6 lab=p1}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=B}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDDP}
T {2-stack 1.2 um} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=A}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {0.3/0.13: falling edge not critical} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=B}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {0.3/0.13} 1320 -20 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {ipin.sym} -300 40 0 0 {name=p2 lab=B}
C {opin.sym} -300 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
