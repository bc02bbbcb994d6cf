v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCLR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=STBY}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {minimum: empties VDDP in tens of ns, after the rows' start-up has run on it; on in standby, gate current about 0.1 nA at ff, 85 C} 60 -20 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=STBY}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
