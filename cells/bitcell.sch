v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN13 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {N13 access, long: the kit's lower threshold at L 0.5 lifts A in a write of 1; 0.45 wide writes a 0 over P11} -330 150 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 70 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -220 100 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -180 130 0 0 {name=l3 lab=A}
C {lab_pin.sym} -180 100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {P11 0.15/0.5: weak for the write of 0, short enough to finish A's rise; off-leak 0.12 nA at ff 85 C} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN11 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {N11 0.45: read ratio 3.8 over N13 (W/L); source on VS for the lift} 40 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=A}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=B}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=VS}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP12 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {P12 0.15/1.0: weak, so INV2 trips low; least off-leak} 340 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=B}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN12 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {N12 0.50: low INV2 trip against the long P12; source on VSB, grounded in a write} 340 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=B}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=A}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=VSB}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=VSS}
C {iopin.sym} -400 -150 0 0 {name=p1 lab=BL}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=WL}
C {iopin.sym} -400 -90 0 0 {name=p3 lab=VS}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=VSB}
C {iopin.sym} -400 -30 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
