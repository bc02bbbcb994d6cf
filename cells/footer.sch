v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=48.8u pd=48.8u}
T {VGA 34 mV under an all-zero read at ff 85 C; stacked, minimum L} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VGA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=STBY_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=fm}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MF2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=48.8u pd=48.8u}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=fm}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=STBY_N}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rhigh.sym} 300 60 0 0 {name=RGA
w=0.5e-6
l=5100e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
T {11100 squares, about 15 Mohm (10 Mohm at ff and 85 C): lifts VGA 0.4 V at ff; body 2550 um2} 340 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 30 0 0 {name=l9 lab=VGA}
C {lab_pin.sym} 300 90 0 0 {name=l10 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p1 lab=VGA}
C {ipin.sym} -200 110 0 0 {name=p2 lab=STBY_N}
C {iopin.sym} -200 140 0 0 {name=p3 lab=VSS}
