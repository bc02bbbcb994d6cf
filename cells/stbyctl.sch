v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MSP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l2 lab=VGB}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=VDDP}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VDD}
T {VDDP sense: 4 um against the long stack trips near 90% of VDD} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MSP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 130 0 0 {name=l6 lab=VGB}
C {lab_pin.sym} 380 100 0 0 {name=l7 lab=HON}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VDD}
T {holds VGB high while the header is off} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MSN1 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=VGB}
C {lab_pin.sym} 820 130 0 0 {name=l10 lab=XS_n1}
C {lab_pin.sym} 780 100 0 0 {name=l11 lab=VDDP}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VSS}
T {L 0.8: high trip} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MSN2 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=XS_n1}
C {lab_pin.sym} 1220 130 0 0 {name=l14 lab=XS_n2}
C {lab_pin.sym} 1180 100 0 0 {name=l15 lab=VDDP}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MSN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 70 0 0 {name=l17 lab=XS_n2}
C {lab_pin.sym} 1620 130 0 0 {name=l18 lab=XS_n3}
C {lab_pin.sym} 1580 100 0 0 {name=l19 lab=HON}
C {lab_pin.sym} 1620 100 0 0 {name=l20 lab=VSS}
T {off with the header, so a low VDDP draws nothing} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=MRP1 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2020 70 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2020 130 0 0 {name=l22 lab=XR_p1}
C {lab_pin.sym} 1980 100 0 0 {name=l23 lab=SLEEPQ}
C {lab_pin.sym} 2020 100 0 0 {name=l24 lab=VDD}
T {NR = NOR(SLEEPQ, STBYD, VGB), 1.2 um} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=MRP2 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2420 70 0 0 {name=l25 lab=XR_p1}
C {lab_pin.sym} 2420 130 0 0 {name=l26 lab=XR_p2}
C {lab_pin.sym} 2380 100 0 0 {name=l27 lab=STBYD}
C {lab_pin.sym} 2420 100 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 100 0 0 {name=MRP3 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2820 70 0 0 {name=l29 lab=XR_p2}
C {lab_pin.sym} 2820 130 0 0 {name=l30 lab=NR}
C {lab_pin.sym} 2780 100 0 0 {name=l31 lab=VGB}
C {lab_pin.sym} 2820 100 0 0 {name=l32 lab=VDD}
T {VGB comes last at a wake, so it sits next to NR} 2860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MRN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=NR}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=SLEEPQ}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MRN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=NR}
C {lab_pin.sym} 420 430 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l39 lab=VGB}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MRN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=NR}
C {lab_pin.sym} 820 430 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l43 lab=STBYD}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MIP l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l46 lab=ISO}
C {lab_pin.sym} 1180 400 0 0 {name=l47 lab=NR}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=VDD}
T {ISO into 0.35 pF of isolation gates and wiring} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MIN1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=6.36u pd=6.36u}
C {lab_pin.sym} 1620 370 0 0 {name=l49 lab=ISO}
C {lab_pin.sym} 1620 430 0 0 {name=l50 lab=XI_n1}
C {lab_pin.sym} 1580 400 0 0 {name=l51 lab=NR}
C {lab_pin.sym} 1620 400 0 0 {name=l52 lab=VSS}
T {wake path, since ISO releases the wordlines of the release read: 2.5 um, off in standby (0.65 nA less than 4 um at ff for about 0.2 ns of wake at ss)} 1660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MIN2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=6.36u pd=6.36u}
C {lab_pin.sym} 2020 370 0 0 {name=l53 lab=XI_n1}
C {lab_pin.sym} 2020 430 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l55 lab=NR}
C {lab_pin.sym} 2020 400 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MRDP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2420 430 0 0 {name=l58 lab=READY}
C {lab_pin.sym} 2380 400 0 0 {name=l59 lab=SLEEPQ}
C {lab_pin.sym} 2420 400 0 0 {name=l60 lab=VDD}
T {READY = not SLEEPQ, so the release access is decoded under the header ramp; the wordline drivers hold WL low until ISO falls} 2460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MRDN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2820 370 0 0 {name=l61 lab=READY}
C {lab_pin.sym} 2820 430 0 0 {name=l62 lab=XRD_n1}
C {lab_pin.sym} 2780 400 0 0 {name=l63 lab=SLEEPQ}
C {lab_pin.sym} 2820 400 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MRDN2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 20 670 0 0 {name=l65 lab=XRD_n1}
C {lab_pin.sym} 20 730 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=l67 lab=SLEEPQ}
C {lab_pin.sym} 20 700 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MRSP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 670 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 420 730 0 0 {name=l70 lab=RST_N}
C {lab_pin.sym} 380 700 0 0 {name=l71 lab=ISO}
C {lab_pin.sym} 420 700 0 0 {name=l72 lab=VDD}
T {RST_N into 20 fF; 0.3 um, off in standby} 460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MRSN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 820 670 0 0 {name=l73 lab=RST_N}
C {lab_pin.sym} 820 730 0 0 {name=l74 lab=XRS_n1}
C {lab_pin.sym} 780 700 0 0 {name=l75 lab=ISO}
C {lab_pin.sym} 820 700 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MRSN2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1220 670 0 0 {name=l77 lab=XRS_n1}
C {lab_pin.sym} 1220 730 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1180 700 0 0 {name=l79 lab=ISO}
C {lab_pin.sym} 1220 700 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MD1P l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 670 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1620 730 0 0 {name=l82 lab=ID1}
C {lab_pin.sym} 1580 700 0 0 {name=l83 lab=ISO}
C {lab_pin.sym} 1620 700 0 0 {name=l84 lab=VDD}
T {entry delay ISO to STBY, off in standby: L 1} 1660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MD1N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 670 0 0 {name=l85 lab=ID1}
C {lab_pin.sym} 2020 730 0 0 {name=l86 lab=XD1_n1}
C {lab_pin.sym} 1980 700 0 0 {name=l87 lab=ISO}
C {lab_pin.sym} 2020 700 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MD1N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 670 0 0 {name=l89 lab=XD1_n1}
C {lab_pin.sym} 2420 730 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2380 700 0 0 {name=l91 lab=ISO}
C {lab_pin.sym} 2420 700 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=MD2P l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2820 670 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2820 730 0 0 {name=l94 lab=ISOD}
C {lab_pin.sym} 2780 700 0 0 {name=l95 lab=ID1}
C {lab_pin.sym} 2820 700 0 0 {name=l96 lab=VDD}
T {into CCD2 (73 fF): ISO settles before STBY} 2860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MD2N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=ISOD}
C {lab_pin.sym} 20 1030 0 0 {name=l98 lab=XD2_n1}
C {lab_pin.sym} -20 1000 0 0 {name=l99 lab=ID1}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MD2N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 970 0 0 {name=l101 lab=XD2_n1}
C {lab_pin.sym} 420 1030 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l103 lab=ID1}
C {lab_pin.sym} 420 1000 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MBP1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 970 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 820 1030 0 0 {name=l106 lab=SBN}
C {lab_pin.sym} 780 1000 0 0 {name=l107 lab=SLEEPQ}
C {lab_pin.sym} 820 1000 0 0 {name=l108 lab=VDD}
T {SBN = NAND(SLEEPQ, ISOD): wake path} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MBP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 970 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1220 1030 0 0 {name=l110 lab=SBN}
C {lab_pin.sym} 1180 1000 0 0 {name=l111 lab=ISOD}
C {lab_pin.sym} 1220 1000 0 0 {name=l112 lab=VDD}
T {entry only} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 970 0 0 {name=l113 lab=SBN}
C {lab_pin.sym} 1620 1030 0 0 {name=l114 lab=XB_n1}
C {lab_pin.sym} 1580 1000 0 0 {name=l115 lab=SLEEPQ}
C {lab_pin.sym} 1620 1000 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 970 0 0 {name=l117 lab=XB_n1}
C {lab_pin.sym} 2020 1030 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1980 1000 0 0 {name=l119 lab=ISOD}
C {lab_pin.sym} 2020 1000 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MBSP l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 970 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 2420 1030 0 0 {name=l122 lab=STBY}
C {lab_pin.sym} 2380 1000 0 0 {name=l123 lab=SBN}
C {lab_pin.sym} 2420 1000 0 0 {name=l124 lab=VDD}
T {STBY into vddpclr, the STBY_N stack, the input latches' clears and the rows' GN hold gates: 2.4 um, since VDDP's ramp couples up through those gates at a wake (1.2 um added 1.9 ns of wake at ss)} 2460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MBSN1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 2820 970 0 0 {name=l125 lab=STBY}
C {lab_pin.sym} 2820 1030 0 0 {name=l126 lab=XBS_n1}
C {lab_pin.sym} 2780 1000 0 0 {name=l127 lab=SBN}
C {lab_pin.sym} 2820 1000 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MBSN2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 20 1270 0 0 {name=l129 lab=XBS_n1}
C {lab_pin.sym} 20 1330 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l131 lab=SBN}
C {lab_pin.sym} 20 1300 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MBSNP1 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=21.36u pd=21.36u}
C {lab_pin.sym} 420 1270 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 420 1330 0 0 {name=l134 lab=XBSN_p}
C {lab_pin.sym} 380 1300 0 0 {name=l135 lab=STBY}
C {lab_pin.sym} 420 1300 0 0 {name=l136 lab=VDD}
T {STBY_N into 1.4 pF of row and footer gates: two-high 10/0.3 um, so it rises with VDDP and the rows' start-ups stay off at a wake; fed from VDD, because from the header it slowed the VDDP ramp} 460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2500 0 0 {name=MBSNP2 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=21.36u pd=21.36u}
C {lab_pin.sym} 420 2470 0 0 {name=l243 lab=XBSN_p}
C {lab_pin.sym} 420 2530 0 0 {name=l244 lab=STBY_N}
C {lab_pin.sym} 380 2500 0 0 {name=l245 lab=STBY}
C {lab_pin.sym} 420 2500 0 0 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MBSNN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 1270 0 0 {name=l137 lab=STBY_N}
C {lab_pin.sym} 820 1330 0 0 {name=l138 lab=XBSN_n1}
C {lab_pin.sym} 780 1300 0 0 {name=l139 lab=STBY}
C {lab_pin.sym} 820 1300 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MBSNN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1220 1270 0 0 {name=l141 lab=XBSN_n1}
C {lab_pin.sym} 1220 1330 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1180 1300 0 0 {name=l143 lab=STBY}
C {lab_pin.sym} 1220 1300 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=ME1P l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 1270 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1620 1330 0 0 {name=l146 lab=E1}
C {lab_pin.sym} 1580 1300 0 0 {name=l147 lab=STBY}
C {lab_pin.sym} 1620 1300 0 0 {name=l148 lab=VDD}
T {off in standby: L 1} 1660 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=ME1N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 1270 0 0 {name=l149 lab=E1}
C {lab_pin.sym} 2020 1330 0 0 {name=l150 lab=XE1_n1}
C {lab_pin.sym} 1980 1300 0 0 {name=l151 lab=STBY}
C {lab_pin.sym} 2020 1300 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=ME1N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 1270 0 0 {name=l153 lab=XE1_n1}
C {lab_pin.sym} 2420 1330 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 2380 1300 0 0 {name=l155 lab=STBY}
C {lab_pin.sym} 2420 1300 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1300 0 0 {name=ME2P l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2820 1270 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 2820 1330 0 0 {name=l158 lab=STBYD}
C {lab_pin.sym} 2780 1300 0 0 {name=l159 lab=E1}
C {lab_pin.sym} 2820 1300 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=ME2N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 1570 0 0 {name=l161 lab=STBYD}
C {lab_pin.sym} 20 1630 0 0 {name=l162 lab=XE2_n1}
C {lab_pin.sym} -20 1600 0 0 {name=l163 lab=E1}
C {lab_pin.sym} 20 1600 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=ME2N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 420 1570 0 0 {name=l165 lab=XE2_n1}
C {lab_pin.sym} 420 1630 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 380 1600 0 0 {name=l167 lab=E1}
C {lab_pin.sym} 420 1600 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MHP1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 1570 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 820 1630 0 0 {name=l170 lab=HON}
C {lab_pin.sym} 780 1600 0 0 {name=l171 lab=SLEEPQ}
C {lab_pin.sym} 820 1600 0 0 {name=l172 lab=VDD}
T {HON = NAND(SLEEPQ, STBYD): rises first at a wake} 860 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MHP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 1570 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 1220 1630 0 0 {name=l174 lab=HON}
C {lab_pin.sym} 1180 1600 0 0 {name=l175 lab=STBYD}
C {lab_pin.sym} 1220 1600 0 0 {name=l176 lab=VDD}
T {entry only} 1260 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MHN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 1570 0 0 {name=l177 lab=HON}
C {lab_pin.sym} 1620 1630 0 0 {name=l178 lab=XH_n1}
C {lab_pin.sym} 1580 1600 0 0 {name=l179 lab=SLEEPQ}
C {lab_pin.sym} 1620 1600 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MHN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 1570 0 0 {name=l181 lab=XH_n1}
C {lab_pin.sym} 2020 1630 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1980 1600 0 0 {name=l183 lab=STBYD}
C {lab_pin.sym} 2020 1600 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MH1P l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 1570 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 2420 1630 0 0 {name=l186 lab=H1}
C {lab_pin.sym} 2380 1600 0 0 {name=l187 lab=HON}
C {lab_pin.sym} 2420 1600 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MH1N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2820 1570 0 0 {name=l189 lab=H1}
C {lab_pin.sym} 2820 1630 0 0 {name=l190 lab=XH1_n1}
C {lab_pin.sym} 2780 1600 0 0 {name=l191 lab=HON}
C {lab_pin.sym} 2820 1600 0 0 {name=l192 lab=VSS}
T {falls fast at a wake} 2860 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MH1N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 1870 0 0 {name=l193 lab=XH1_n1}
C {lab_pin.sym} 20 1930 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} -20 1900 0 0 {name=l195 lab=HON}
C {lab_pin.sym} 20 1900 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1900 0 0 {name=MH2P1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 1870 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 420 1930 0 0 {name=l198 lab=XH2_p}
C {lab_pin.sym} 380 1900 0 0 {name=l199 lab=H1}
C {lab_pin.sym} 420 1900 0 0 {name=l200 lab=VDD}
T {stacked: off in standby} 460 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=MH2P2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 1870 0 0 {name=l201 lab=XH2_p}
C {lab_pin.sym} 820 1930 0 0 {name=l202 lab=H2}
C {lab_pin.sym} 780 1900 0 0 {name=l203 lab=H1}
C {lab_pin.sym} 820 1900 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MH2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 1870 0 0 {name=l205 lab=H2}
C {lab_pin.sym} 1220 1930 0 0 {name=l206 lab=XH2_n}
C {lab_pin.sym} 1180 1900 0 0 {name=l207 lab=H1}
C {lab_pin.sym} 1220 1900 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=MH2N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 1870 0 0 {name=l209 lab=XH2_n}
C {lab_pin.sym} 1620 1930 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 1580 1900 0 0 {name=l211 lab=H1}
C {lab_pin.sym} 1620 1900 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1900 0 0 {name=MHGP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1870 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 2020 1930 0 0 {name=l214 lab=HG}
C {lab_pin.sym} 1980 1900 0 0 {name=l215 lab=H2}
C {lab_pin.sym} 2020 1900 0 0 {name=l216 lab=VDD}
T {header off at entry: 1 um, as a slower edge lifted VDDP above VDD and 2 um stopped cases at ff} 2060 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1900 0 0 {name=MHGN1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=6.36u pd=6.36u}
C {lab_pin.sym} 2420 1870 0 0 {name=l217 lab=HG}
C {lab_pin.sym} 2420 1930 0 0 {name=l218 lab=XHG_n}
C {lab_pin.sym} 2380 1900 0 0 {name=l219 lab=H2}
C {lab_pin.sym} 2420 1900 0 0 {name=l220 lab=VSS}
T {off in standby: 2.5 um, 1.1 nA at ff} 2460 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1900 0 0 {name=MHGN2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=6.36u pd=6.36u}
C {lab_pin.sym} 2820 1870 0 0 {name=l221 lab=XHG_n}
C {lab_pin.sym} 2820 1930 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 2780 1900 0 0 {name=l223 lab=H2}
C {lab_pin.sym} 2820 1900 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MHD1 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=85.44u pd=85.44u}
C {lab_pin.sym} 20 2170 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 20 2230 0 0 {name=l226 lab=XHD_m}
C {lab_pin.sym} -20 2200 0 0 {name=l227 lab=HG}
C {lab_pin.sym} 20 2200 0 0 {name=l228 lab=VDD}
T {header: L 0.3 stacked has the best off-current against on-resistance} 60 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=MHD2 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=85.44u pd=85.44u}
C {lab_pin.sym} 420 2170 0 0 {name=l229 lab=XHD_m}
C {lab_pin.sym} 420 2230 0 0 {name=l230 lab=VDDP}
C {lab_pin.sym} 380 2200 0 0 {name=l231 lab=HG}
C {lab_pin.sym} 420 2200 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 2200 0 0 {name=CCD2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l233 lab=ISOD}
C {lab_pin.sym} 800 2230 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 2200 0 0 {name=CCE2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2170 0 0 {name=l237 lab=STBYD}
C {lab_pin.sym} 1600 2230 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2200 0 0 {name=CCW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 2170 0 0 {name=l239 lab=HG}
C {lab_pin.sym} 2000 2230 0 0 {name=l240 lab=VSS}
T {header gate wire, about 100 um} 2060 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2200 0 0 {name=CDEC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2170 0 0 {name=l241 lab=VDDP}
C {lab_pin.sym} 2400 2230 0 0 {name=l242 lab=VSS}
T {VDDP decoupling, 0.6 pF: more slows the wake ramp, and the header sets a long read's droop} 2460 2240 0 0 0.2 0.2 {}
T {on in standby, L 0.3 into CCE2: entry delay STBY to header off} 2860 1340 0 0 0.2 0.2 {}
T {0.6 um: STBYD low within 1 ns at a wake} 60 1640 0 0 0.2 0.2 {}
T {0.2 um: on in standby, gate current on SLEEPQ} 2860 440 0 0 0.2 0.2 {}
T {0.2 um, as READY's} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 2470 0 0 {name=l247 lab=XS_n3}
C {lab_pin.sym} 820 2530 0 0 {name=l248 lab=VSS}
C {lab_pin.sym} 780 2500 0 0 {name=l249 lab=STBY_N}
C {lab_pin.sym} 820 2500 0 0 {name=l250 lab=VSS}
T {VDDP is good only once STBY_N has turned the rows' ground switches on; 1 um so that it does not move the sense's trip} 860 2540 0 0 0.2 0.2 {}
C {ipin.sym} -300 2500 0 0 {name=p1 lab=SLEEPQ}
C {opin.sym} -300 2540 0 0 {name=p2 lab=STBY}
C {opin.sym} -300 2580 0 0 {name=p3 lab=STBY_N}
C {opin.sym} -300 2620 0 0 {name=p4 lab=ISO}
C {opin.sym} -300 2660 0 0 {name=p5 lab=READY}
C {opin.sym} -300 2700 0 0 {name=p6 lab=RST_N}
C {iopin.sym} -300 2740 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -300 2780 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 2820 0 0 {name=p9 lab=VSS}
