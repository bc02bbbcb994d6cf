v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=DCB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=DCAP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
T {DCAP inverter: drives two small gates} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNCI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=DCB}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=DCAP}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {DCAP inverter NMOS minimum} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.057p ps=1.28u pd=0.98u}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=i1}
C {lab_pin.sym} 860 -30 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=D}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDDP}
T {input clocked inverter: D sees gates only (no path from the pin into VDDP)} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.057p ad=0.102p ps=0.98u pd=1.28u}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=XN}
C {lab_pin.sym} 1280 -30 0 0 {name=l14 lab=i1}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=DCAP}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDDP}
T {input on while DCAP = 0 (transparent)} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0285p ad=0.051p ps=0.68u pd=0.98u}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=XN}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=i2}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=DCB}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {input on while DCAP = 0} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.0285p ps=0.98u pd=0.68u}
C {lab_pin.sym} 440 170 0 0 {name=l21 lab=i2}
C {lab_pin.sym} 440 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 400 200 0 0 {name=l23 lab=D}
C {lab_pin.sym} 440 200 0 0 {name=l24 lab=VSS}
T {input clocked inverter NMOS minimum} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 230 0 0 {name=l25 lab=X}
C {lab_pin.sym} 860 170 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 820 200 0 0 {name=l27 lab=XN}
C {lab_pin.sym} 860 200 0 0 {name=l28 lab=VDDP}
T {latch inverter X = D: drives keeper and two predriver gates} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1280 170 0 0 {name=l29 lab=X}
C {lab_pin.sym} 1280 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1240 200 0 0 {name=l31 lab=XN}
C {lab_pin.sym} 1280 200 0 0 {name=l32 lab=VSS}
T {latch inverter NMOS minimum} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.0285p ps=0.98u pd=0.68u}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=f1}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=VDDP}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=X}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDDP}
T {feedback clocked inverter: minimum} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MPF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0285p ad=0.051p ps=0.68u pd=0.98u}
C {lab_pin.sym} 440 430 0 0 {name=l37 lab=XN}
C {lab_pin.sym} 440 370 0 0 {name=l38 lab=f1}
C {lab_pin.sym} 400 400 0 0 {name=l39 lab=DCB}
C {lab_pin.sym} 440 400 0 0 {name=l40 lab=VDDP}
T {feedback on while DCAP = 1 (hold)} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MNF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0285p ad=0.051p ps=0.68u pd=0.98u}
C {lab_pin.sym} 860 370 0 0 {name=l41 lab=XN}
C {lab_pin.sym} 860 430 0 0 {name=l42 lab=f2}
C {lab_pin.sym} 820 400 0 0 {name=l43 lab=DCAP}
C {lab_pin.sym} 860 400 0 0 {name=l44 lab=VSS}
T {feedback on while DCAP = 1} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MNF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.0285p ps=0.98u pd=0.68u}
C {lab_pin.sym} 1280 370 0 0 {name=l45 lab=f2}
C {lab_pin.sym} 1280 430 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1240 400 0 0 {name=l47 lab=X}
C {lab_pin.sym} 1280 400 0 0 {name=l48 lab=VSS}
T {feedback clocked inverter: minimum} 1320 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=PUN}
C {lab_pin.sym} 20 570 0 0 {name=l50 lab=VDDP}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=WDEN}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDDP}
T {PUN = NAND(WDEN, X): low = drive BL to VDD} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MPU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 440 630 0 0 {name=l53 lab=PUN}
C {lab_pin.sym} 440 570 0 0 {name=l54 lab=VDDP}
C {lab_pin.sym} 400 600 0 0 {name=l55 lab=X}
C {lab_pin.sym} 440 600 0 0 {name=l56 lab=VDDP}
T {NAND pull-up} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MNU1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.114p ad=0.204p ps=1.58u pd=1.88u}
C {lab_pin.sym} 860 570 0 0 {name=l57 lab=PUN}
C {lab_pin.sym} 860 630 0 0 {name=l58 lab=u1}
C {lab_pin.sym} 820 600 0 0 {name=l59 lab=WDEN}
C {lab_pin.sym} 860 600 0 0 {name=l60 lab=VSS}
T {NAND 2-stack 0.6 um: turns the 1 um output PMOS on fast} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MNU2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.114p ps=1.88u pd=1.58u}
C {lab_pin.sym} 1280 570 0 0 {name=l61 lab=u1}
C {lab_pin.sym} 1280 630 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1240 600 0 0 {name=l63 lab=X}
C {lab_pin.sym} 1280 600 0 0 {name=l64 lab=VSS}
T {NAND 2-stack} 1320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPZ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 830 0 0 {name=l65 lab=ZN}
C {lab_pin.sym} 20 770 0 0 {name=l66 lab=VDDP}
C {lab_pin.sym} -20 800 0 0 {name=l67 lab=WDEN}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VDDP}
T {ZN = NAND(WDEN, XN): low = write a 0} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MPZ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 440 830 0 0 {name=l69 lab=ZN}
C {lab_pin.sym} 440 770 0 0 {name=l70 lab=VDDP}
C {lab_pin.sym} 400 800 0 0 {name=l71 lab=XN}
C {lab_pin.sym} 440 800 0 0 {name=l72 lab=VDDP}
T {NAND pull-up} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MNZ1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0855p ad=0.153p ps=1.28u pd=1.58u}
C {lab_pin.sym} 860 770 0 0 {name=l73 lab=ZN}
C {lab_pin.sym} 860 830 0 0 {name=l74 lab=z1}
C {lab_pin.sym} 820 800 0 0 {name=l75 lab=WDEN}
C {lab_pin.sym} 860 800 0 0 {name=l76 lab=VSS}
T {NAND 2-stack: drives the NOR below} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MNZ2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.0855p ps=1.58u pd=1.28u}
C {lab_pin.sym} 1280 770 0 0 {name=l77 lab=z1}
C {lab_pin.sym} 1280 830 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1240 800 0 0 {name=l79 lab=XN}
C {lab_pin.sym} 1280 800 0 0 {name=l80 lab=VSS}
T {NAND 2-stack} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPD1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.152p ps=2.28u pd=1.98u}
C {lab_pin.sym} 20 1030 0 0 {name=l81 lab=d1}
C {lab_pin.sym} 20 970 0 0 {name=l82 lab=VDDP}
C {lab_pin.sym} -20 1000 0 0 {name=l83 lab=ISO}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VDDP}
T {ND = NOR(ZN, ISO)} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MPD2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.152p ad=0.272p ps=1.98u pd=2.28u}
C {lab_pin.sym} 440 1030 0 0 {name=l85 lab=ND}
C {lab_pin.sym} 440 970 0 0 {name=l86 lab=d1}
C {lab_pin.sym} 400 1000 0 0 {name=l87 lab=ZN}
C {lab_pin.sym} 440 1000 0 0 {name=l88 lab=VDDP}
T {NOR 2-stack pull-up} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 970 0 0 {name=l89 lab=ND}
C {lab_pin.sym} 860 1030 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l91 lab=ZN}
C {lab_pin.sym} 860 1000 0 0 {name=l92 lab=VSS}
T {NOR pull-down: turns the output NMOS off at WDEN fall} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=MNDI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1280 970 0 0 {name=l93 lab=ND}
C {lab_pin.sym} 1280 1030 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1240 1000 0 0 {name=l95 lab=ISO}
C {lab_pin.sym} 1280 1000 0 0 {name=l96 lab=VSS}
T {always-on hold of ND = 0 under ISO: minimum (gate current in standby)} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=2.68u pd=2.38u}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=o1}
C {lab_pin.sym} 20 1170 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l99 lab=ISO}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDD}
T {output pull-up cut under ISO (gate at VDD: off whatever VDDP does); BL = VDD in standby so no leakage} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=MPO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.34p ps=2.38u pd=2.68u}
C {lab_pin.sym} 440 1230 0 0 {name=l101 lab=BL}
C {lab_pin.sym} 440 1170 0 0 {name=l102 lab=o1}
C {lab_pin.sym} 400 1200 0 0 {name=l103 lab=PUN}
C {lab_pin.sym} 440 1200 0 0 {name=l104 lab=VDD}
T {output pull-up 2-stack 1.0 um: BL to VDD fast (precharge helps)} 480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MNO1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.171p ad=0.306p ps=2.18u pd=2.48u}
C {lab_pin.sym} 860 1170 0 0 {name=l105 lab=BL}
C {lab_pin.sym} 860 1230 0 0 {name=l106 lab=o2}
C {lab_pin.sym} 820 1200 0 0 {name=l107 lab=ND}
C {lab_pin.sym} 860 1200 0 0 {name=l108 lab=VSS}
T {output pull-down, only switching device: 0.9 um pulls BL low in < 0.7 ns at ss} 900 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MNO2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.171p ad=0.171p ps=2.18u pd=2.18u}
C {lab_pin.sym} 1280 1170 0 0 {name=l109 lab=o2}
C {lab_pin.sym} 1280 1230 0 0 {name=l110 lab=o3}
C {lab_pin.sym} 1240 1200 0 0 {name=l111 lab=VDDP}
C {lab_pin.sym} 1280 1200 0 0 {name=l112 lab=VSS}
T {3-stack at minimum L for standby leakage (0.37 nA at ff 85 C). MNO2 and MNO3 are gated by VDDP, not ND: with ND on all three, o2 and o3 were left floating at -0.4 V by every write-0 turn-off and the ss -40 C run stopped there} 1320 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNO3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.171p ps=2.48u pd=2.18u}
C {lab_pin.sym} 20 1370 0 0 {name=l113 lab=o3}
C {lab_pin.sym} 20 1430 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l115 lab=VDDP}
C {lab_pin.sym} 20 1400 0 0 {name=l116 lab=VSS}
T {off in standby, VDDP cleared} 60 1380 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=D}
C {ipin.sym} -300 80 0 0 {name=p3 lab=DCAP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=WDEN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ISO}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
