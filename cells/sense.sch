v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=SN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
T {sense PMOS 1.5/0.13: wide, sets the high trip and the fast SN rise on a read of 0} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=SN}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=BL}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {sense NMOS minimum: high trip; on in standby (BL = VDD), minimum gate area for gate current} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPQI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=QLEB}
C {lab_pin.sym} 860 -30 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=QLE}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDDP}
T {QLE inverter: drives two small gates} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNQI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=QLEB}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=QLE}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {QLE inverter NMOS minimum} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=LN}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=SN}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=QLE}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {pass gate NMOS: LN follows SN while QLE = 1} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MPT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 440 230 0 0 {name=l21 lab=LN}
C {lab_pin.sym} 440 170 0 0 {name=l22 lab=SN}
C {lab_pin.sym} 400 200 0 0 {name=l23 lab=QLEB}
C {lab_pin.sym} 440 200 0 0 {name=l24 lab=VDDP}
T {pass gate PMOS: full swing on LN} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 860 230 0 0 {name=l25 lab=LB}
C {lab_pin.sym} 860 170 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 820 200 0 0 {name=l27 lab=LN}
C {lab_pin.sym} 860 200 0 0 {name=l28 lab=VDDP}
T {keeper inverter: minimum, loads LN little} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1280 170 0 0 {name=l29 lab=LB}
C {lab_pin.sym} 1280 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1240 200 0 0 {name=l31 lab=LN}
C {lab_pin.sym} 1280 200 0 0 {name=l32 lab=VSS}
T {keeper inverter: minimum} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.0285p ps=0.98u pd=0.68u}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=k1}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=VDDP}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=LB}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDDP}
T {clocked feedback: minimum} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MPK3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0285p ad=0.051p ps=0.68u pd=0.98u}
C {lab_pin.sym} 440 430 0 0 {name=l37 lab=LN}
C {lab_pin.sym} 440 370 0 0 {name=l38 lab=k1}
C {lab_pin.sym} 400 400 0 0 {name=l39 lab=QLE}
C {lab_pin.sym} 440 400 0 0 {name=l40 lab=VDDP}
T {feedback off while QLE = 1 (no fight with the pass gate)} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MNK3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0285p ad=0.051p ps=0.68u pd=0.98u}
C {lab_pin.sym} 860 370 0 0 {name=l41 lab=LN}
C {lab_pin.sym} 860 430 0 0 {name=l42 lab=k2}
C {lab_pin.sym} 820 400 0 0 {name=l43 lab=QLEB}
C {lab_pin.sym} 860 400 0 0 {name=l44 lab=VSS}
T {feedback off while QLE = 1} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.0285p ps=0.98u pd=0.68u}
C {lab_pin.sym} 1280 370 0 0 {name=l45 lab=k2}
C {lab_pin.sym} 1280 430 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1240 400 0 0 {name=l47 lab=LB}
C {lab_pin.sym} 1280 400 0 0 {name=l48 lab=VSS}
T {clocked feedback: minimum} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPQ1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.228p ps=3.08u pd=2.78u}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=q1}
C {lab_pin.sym} 20 570 0 0 {name=l50 lab=VDDP}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=ISO}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDDP}
T {Q pull-up cut under ISO (gate at VDD >= VDDP: off whatever VDDP does); 2-stack 1.2 um for 10 fF} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MPQ2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.228p ad=0.408p ps=2.78u pd=3.08u}
C {lab_pin.sym} 440 630 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 440 570 0 0 {name=l54 lab=q1}
C {lab_pin.sym} 400 600 0 0 {name=l55 lab=LN}
C {lab_pin.sym} 440 600 0 0 {name=l56 lab=VDDP}
T {Q pull-up: stacked with PQ1, 10 fF rise in <0.3 ns at ss} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MNQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 860 570 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 860 630 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l59 lab=LN}
C {lab_pin.sym} 860 600 0 0 {name=l60 lab=VSS}
T {Q pull-down: read of 0 path, 10 fF fall in <0.3 ns at ss} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MNQC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1280 570 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 1280 630 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1240 600 0 0 {name=l63 lab=ISO}
C {lab_pin.sym} 1280 600 0 0 {name=l64 lab=VSS}
T {always-on Q clamp: minimum (pull-up is cut by PQ1; minimum gate area in standby)} 1320 580 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=QLE}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ISO}
C {opin.sym} -300 120 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
