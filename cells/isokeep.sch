v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {minimum size: holds a net with no driver; on in standby, so its gate area (0.02 um2)
costs about 0.1 nA of gate current at ff, 85 C (leakage gate)} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ISO}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p1 lab=Y}
C {ipin.sym} -200 110 0 0 {name=p2 lab=ISO}
C {iopin.sym} -200 140 0 0 {name=p3 lab=VSS}
