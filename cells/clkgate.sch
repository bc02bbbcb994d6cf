v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=CLKN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {0.6/0.13: drives MP1 and MN1} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.057p ps=1.28u pd=0.98u}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=CLKN}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=xi}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {stacked: off in standby (CLK low)} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.057p ad=0.102p ps=0.98u pd=1.28u}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=xi}
C {lab_pin.sym} 420 230 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=2.68u pd=2.38u}
C {lab_pin.sym} 820 30 0 0 {name=l13 lab=xp}
C {lab_pin.sym} 820 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=CLKN}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VDD}
T {1.0/0.3 stacked with MP2: off in standby, long for low leakage; CLKG rises in about 0.1 ns into 10 fF} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.34p ps=2.38u pd=2.68u}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 820 230 0 0 {name=l18 lab=CLKG}
C {lab_pin.sym} 780 200 0 0 {name=l19 lab=SLEEPQ}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=CLKG}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=CLKN}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
T {0.3/0.13: CLKG falls with CLK} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 170 0 0 {name=l25 lab=CLKG}
C {lab_pin.sym} 1220 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l27 lab=SLEEPQ}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=VSS}
T {minimum: only holds CLKG low asleep; on in standby, so small gate area} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l29 lab=CLKG}
C {lab_pin.sym} 1600 30 0 0 {name=l30 lab=VSS}
T {CLKG wire to the sequencer, about 20 um} 1660 20 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 40 0 0 {name=p2 lab=SLEEPQ}
C {opin.sym} -300 80 0 0 {name=p3 lab=CLKG}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
