v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PRE_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {0.5/0.13: restores BL from 0 to 90% in ~0.4 ns at ss (colread); 1.0 um cost 0.1 nA gate current a column at ff 85 C (stby_b2)} 60 -20 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=PRE_N}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
