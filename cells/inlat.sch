v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MC1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
T {on in standby} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MC1N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 420 130 0 0 {name=l6 lab=XC1_n1}
C {lab_pin.sym} 380 100 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
T {off in standby: stacked} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MC1N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=XC1_n1}
C {lab_pin.sym} 820 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 780 100 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MM1Pd l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1220 130 0 0 {name=l14 lab=XM1_x}
C {lab_pin.sym} 1180 100 0 0 {name=l15 lab=D}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VDD}
T {master input: L 1 um, set-up is not timed} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MM1Pc l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 70 0 0 {name=l17 lab=XM1_x}
C {lab_pin.sym} 1620 130 0 0 {name=l18 lab=MB}
C {lab_pin.sym} 1580 100 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} 1620 100 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MM1Nc l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2020 70 0 0 {name=l21 lab=MB}
C {lab_pin.sym} 2020 130 0 0 {name=l22 lab=XM1_y}
C {lab_pin.sym} 1980 100 0 0 {name=l23 lab=CKB}
C {lab_pin.sym} 2020 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MM1Nd1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2420 70 0 0 {name=l25 lab=XM1_y}
C {lab_pin.sym} 2420 130 0 0 {name=l26 lab=XM1_z}
C {lab_pin.sym} 2380 100 0 0 {name=l27 lab=D}
C {lab_pin.sym} 2420 100 0 0 {name=l28 lab=VSS}
T {D stacked: D = 0 in standby; master and keeper NMOS 0.2 um, which leak less than 0.15 um} 2460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MM1Nd2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2820 70 0 0 {name=l29 lab=XM1_z}
C {lab_pin.sym} 2820 130 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2780 100 0 0 {name=l31 lab=D}
C {lab_pin.sym} 2820 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MM2P l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=M}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=MB}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MM2N1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=M}
C {lab_pin.sym} 420 430 0 0 {name=l38 lab=XM2_n1}
C {lab_pin.sym} 380 400 0 0 {name=l39 lab=MB}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MM2N2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=XM2_n1}
C {lab_pin.sym} 820 430 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l43 lab=MB}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MM3Pd l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l46 lab=XM3_x}
C {lab_pin.sym} 1180 400 0 0 {name=l47 lab=M}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=VDD}
T {master keeper} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MM3Pc l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 370 0 0 {name=l49 lab=XM3_x}
C {lab_pin.sym} 1620 430 0 0 {name=l50 lab=MB}
C {lab_pin.sym} 1580 400 0 0 {name=l51 lab=CKB}
C {lab_pin.sym} 1620 400 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MM3Nc l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2020 370 0 0 {name=l53 lab=MB}
C {lab_pin.sym} 2020 430 0 0 {name=l54 lab=XM3_y}
C {lab_pin.sym} 1980 400 0 0 {name=l55 lab=CLK}
C {lab_pin.sym} 2020 400 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MM3Nd l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2420 370 0 0 {name=l57 lab=XM3_y}
C {lab_pin.sym} 2420 430 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2380 400 0 0 {name=l59 lab=M}
C {lab_pin.sym} 2420 400 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MS1Pd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2820 370 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2820 430 0 0 {name=l62 lab=XS1_x}
C {lab_pin.sym} 2780 400 0 0 {name=l63 lab=M}
C {lab_pin.sym} 2820 400 0 0 {name=l64 lab=VDD}
T {CLK to Q path} 2860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MS1Pc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 670 0 0 {name=l65 lab=XS1_x}
C {lab_pin.sym} 20 730 0 0 {name=l66 lab=SB}
C {lab_pin.sym} -20 700 0 0 {name=l67 lab=CKB}
C {lab_pin.sym} 20 700 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MS1Nc l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 670 0 0 {name=l69 lab=SB}
C {lab_pin.sym} 420 730 0 0 {name=l70 lab=XS1_y}
C {lab_pin.sym} 380 700 0 0 {name=l71 lab=CLK}
C {lab_pin.sym} 420 700 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MS1Nd l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 670 0 0 {name=l73 lab=XS1_y}
C {lab_pin.sym} 820 730 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 780 700 0 0 {name=l75 lab=M}
C {lab_pin.sym} 820 700 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MQP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1220 670 0 0 {name=l77 lab=XQ_p}
C {lab_pin.sym} 1220 730 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 1180 700 0 0 {name=l79 lab=SB}
C {lab_pin.sym} 1220 700 0 0 {name=l80 lab=VDD}
T {with MQPS: 10 fF in 0.5 ns at ss} 1260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MQN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 670 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 1620 730 0 0 {name=l82 lab=XQ_n1}
C {lab_pin.sym} 1580 700 0 0 {name=l83 lab=SB}
C {lab_pin.sym} 1620 700 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MQN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 670 0 0 {name=l85 lab=XQ_n1}
C {lab_pin.sym} 2020 730 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1980 700 0 0 {name=l87 lab=SB}
C {lab_pin.sym} 2020 700 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=MS3Pd l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 670 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2420 730 0 0 {name=l90 lab=XS3_x}
C {lab_pin.sym} 2380 700 0 0 {name=l91 lab=Q}
C {lab_pin.sym} 2420 700 0 0 {name=l92 lab=VDD}
T {slave keeper, on in standby} 2460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=MS3Pc l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2820 670 0 0 {name=l93 lab=XS3_x}
C {lab_pin.sym} 2820 730 0 0 {name=l94 lab=SB}
C {lab_pin.sym} 2780 700 0 0 {name=l95 lab=CLK}
C {lab_pin.sym} 2820 700 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MS3Nc l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=SB}
C {lab_pin.sym} 20 1030 0 0 {name=l98 lab=XS3_y}
C {lab_pin.sym} -20 1000 0 0 {name=l99 lab=CKB}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MS3Nd1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 420 970 0 0 {name=l101 lab=XS3_y}
C {lab_pin.sym} 420 1030 0 0 {name=l102 lab=XS3_z}
C {lab_pin.sym} 380 1000 0 0 {name=l103 lab=Q}
C {lab_pin.sym} 420 1000 0 0 {name=l104 lab=VSS}
T {Q stacked: Q = 0 in standby} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MS3Nd2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 820 970 0 0 {name=l105 lab=XS3_z}
C {lab_pin.sym} 820 1030 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l107 lab=Q}
C {lab_pin.sym} 820 1000 0 0 {name=l108 lab=VSS}
C {ipin.sym} -300 1300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 1340 0 0 {name=p2 lab=CLK}
C {ipin.sym} -300 1360 0 0 {name=p6 lab=STBY}
C {opin.sym} -300 1380 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 1420 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 1460 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MQPS l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 1570 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=l110 lab=XQ_p}
C {lab_pin.sym} -20 1600 0 0 {name=l111 lab=STBY}
C {lab_pin.sym} 20 1600 0 0 {name=l112 lab=VDD}
T {Q is held at 0 in standby, so no input gate of the cleared VDDP domain sits at VDD over a grounded channel} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MQNS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 1570 0 0 {name=l113 lab=Q}
C {lab_pin.sym} 420 1630 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 380 1600 0 0 {name=l115 lab=STBY}
C {lab_pin.sym} 420 1600 0 0 {name=l116 lab=VSS}
