v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
T {0.6/0.13: ~2x NMOS for equal edges, fanout 4} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=A}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {0.3/0.13} 480 -20 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {opin.sym} -300 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
