v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {wldrv: wordline driver. INB = not IN, WL = NOR(INB, ISO) on VDDP; the ISO NMOS is the always-on keeper (WL low under ISO,
VDDP may be off) and the ISO PMOS cuts the pull-up (gate at VDD >= VDDP: off whatever VDDP does).
ports: WL IN ISO VDDP VDD VSS. sizes: 16 access gates + ~45 um wire (~12-15 fF) to 50% in <0.3 ns at ss.} -40 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=INB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
T {first inverter: 0.8/0.4 drives the 2.4 um NOR gates; fast fall of INB} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {first inverter NMOS: INB fall = WL rise path} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPI l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.456p ps=5.48u pd=5.18u}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=w1}
C {lab_pin.sym} 860 -30 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=ISO}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDDP}
T {WL pull-up cut under ISO; 2-stack 2.4 um: WL (~15 fF) to 50% in <0.3 ns at ss} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPW l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.456p ad=0.816p ps=5.18u pd=5.48u}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=WL}
C {lab_pin.sym} 1280 -30 0 0 {name=l14 lab=w1}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=INB}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDDP}
T {WL pull-up 2-stack 2.4 um} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNW l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=INB}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {WL pull-down 0.8 um: WL falls before precharge} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 440 170 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 440 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 400 200 0 0 {name=l23 lab=ISO}
C {lab_pin.sym} 440 200 0 0 {name=l24 lab=VSS}
T {always-on keeper: minimum (pull-up is cut by PI; gate current in standby)} 480 180 0 0 0.2 0.2 {}
C {opin.sym} -300 0 0 0 {name=p1 lab=WL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=IN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ISO}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
