v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VS}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=WL}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=LIFT}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VLIFT}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=STBY}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=STBY_N}
C {iopin.sym} -300 -95 0 0 {name=p11 lab=VGA}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=VSS}
T {GN: NAND2 on VDDP, NMOS 4 um: the VS ground stack off 0.2 ns after WL} 0 -70 0 0 0.15 0.15 {}
T {GN low in standby, so that VDDP's collapse cannot drag VS down through MGA's gate; MGN3 minimum for its gate current; MGP3 2 um in one finger, since its gate couples VDDP's ramp onto STBY at a wake and tunnels in standby (at 1 um the entry bench stopped at sf, timestep too small)} 0 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MGP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -230 0 0 {name=l133 lab=VDDP}
C {lab_pin.sym} -20 -200 0 0 {name=l134 lab=STBY}
C {lab_pin.sym} 20 -170 0 0 {name=l135 lab=gp}
C {lab_pin.sym} 20 -200 0 0 {name=l136 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=MGN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 170 -230 0 0 {name=l137 lab=GN}
C {lab_pin.sym} 130 -200 0 0 {name=l138 lab=STBY}
C {lab_pin.sym} 170 -170 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 170 -200 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MGP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=gp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=GN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MGP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 170 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=LIFT}
C {lab_pin.sym} 170 30 0 0 {name=l7 lab=GN}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MGN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=GN}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=gx}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MGN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=gx}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=LIFT}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {LN: NAND2 on VDD, NMOS 4 um to VGA: drives MLS, MLIFT and the join; in standby VGA is above ground, so the off stack sees a negative Vgs} 300 -70 0 0 0.15 0.15 {}
T {LN pull-ups small: both are on in standby and their gates tunnel into WL and LIFT (about 95 pA each at 1 um, ff); MLP1 only holds LN in other rows' writes, MLP2 ends the lift} 300 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MLP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=LN}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MLP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 470 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 430 0 0 0 {name=l22 lab=LIFT}
C {lab_pin.sym} 470 30 0 0 {name=l23 lab=LN}
C {lab_pin.sym} 470 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MLN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 70 0 0 {name=l25 lab=LN}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=WL}
C {lab_pin.sym} 320 130 0 0 {name=l27 lab=lx}
C {lab_pin.sym} 320 100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MLN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=lx}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=LIFT}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=VGA}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=VSS}
T {MLIFT 8 um: clamps VS to VLIFT at fast, hot corners; 40 um added 9 nA of standby current at ff} 600 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MLIFT l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.5p ad=1.36p ps=5.9u pd=5.36u}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=VLIFT}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=LN}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=VS}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VDD}
T {VS ground stack 2 x 40 um: VS 68 mV with the footer under an all-zero read at ff 85 C} 600 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MGA l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=7.6p ps=80.68u pd=80.38u}
C {lab_pin.sym} 620 120 0 0 {name=l37 lab=VS}
C {lab_pin.sym} 580 150 0 0 {name=l38 lab=GN}
C {lab_pin.sym} 620 180 0 0 {name=l39 lab=gs}
C {lab_pin.sym} 620 150 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MGB l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.6p ad=13.6p ps=80.38u pd=80.68u}
C {lab_pin.sym} 620 220 0 0 {name=l41 lab=gs}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=STBY_N}
C {lab_pin.sym} 620 280 0 0 {name=l43 lab=VGA}
C {lab_pin.sym} 620 250 0 0 {name=l44 lab=VSS}
T {VSB ground stack 2 x 2 um: INV2 switching current only} 900 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MHA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=4.68u pd=4.38u}
C {lab_pin.sym} 920 120 0 0 {name=l45 lab=VSB}
C {lab_pin.sym} 880 150 0 0 {name=l46 lab=VDDP}
C {lab_pin.sym} 920 180 0 0 {name=l47 lab=hs}
C {lab_pin.sym} 920 150 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MHB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.68p ps=4.38u pd=4.68u}
C {lab_pin.sym} 920 220 0 0 {name=l49 lab=hs}
C {lab_pin.sym} 880 250 0 0 {name=l50 lab=STBY_N}
C {lab_pin.sym} 920 280 0 0 {name=l51 lab=VGA}
C {lab_pin.sym} 920 250 0 0 {name=l52 lab=VSS}
T {VS-VSB join, gate LN: on in standby and at the wake, so VS and VSB reach ground together; gated by STBY or GN it let VSB ground first at a wake (write-lift state)} 1200 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MJ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 220 0 0 {name=l57 lab=VS}
C {lab_pin.sym} 1180 250 0 0 {name=l58 lab=LN}
C {lab_pin.sym} 1220 280 0 0 {name=l59 lab=VSB}
C {lab_pin.sym} 1220 250 0 0 {name=l60 lab=VSS}
T {clamp: two stacked minimum NMOS, gates on VS, to VGA; VS 0.29 V at ss, -40 C} 0 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.0285p ps=0.98u pd=0.68u}
C {lab_pin.sym} 20 370 0 0 {name=l61 lab=VS}
C {lab_pin.sym} -20 400 0 0 {name=l62 lab=VS}
C {lab_pin.sym} 20 430 0 0 {name=l63 lab=md}
C {lab_pin.sym} 20 400 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0285p ad=0.051p ps=0.68u pd=0.98u}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=md}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=VS}
C {lab_pin.sym} 20 530 0 0 {name=l67 lab=VGA}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=VSS}
T {SU = NOR(STBY_N, VS, DONE) on VDDP; 1 um PMOS and the long MSN2 hold SU's own limit about 60 mV or more above X's trip, else SU regulates VS just under it and X never latches} 300 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=2.68u pd=2.38u}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=VDDP}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=STBY_N}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.19p ps=2.38u pd=2.38u}
C {lab_pin.sym} 320 470 0 0 {name=l73 lab=sp}
C {lab_pin.sym} 280 500 0 0 {name=l74 lab=VS}
C {lab_pin.sym} 320 530 0 0 {name=l75 lab=sq}
C {lab_pin.sym} 320 500 0 0 {name=l76 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=MSN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 470 570 0 0 {name=l77 lab=SU}
C {lab_pin.sym} 430 600 0 0 {name=l78 lab=STBY_N}
C {lab_pin.sym} 470 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 470 600 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MSN2 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 570 0 0 {name=l81 lab=SU}
C {lab_pin.sym} 280 600 0 0 {name=l82 lab=VS}
C {lab_pin.sym} 320 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l84 lab=VSS}
T {start-up follower: VS and VSB to X's trip in 2-4 ns; gate at 0 once VDDP is off; L = 0.5 um for its lower Vt, so VS can pass X's trip at ss, -40 C with VDDP drooping} 600 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MSU l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 370 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l86 lab=SU}
C {lab_pin.sym} 620 430 0 0 {name=l87 lab=VS}
C {lab_pin.sym} 620 400 0 0 {name=l88 lab=VSS}
T {start-up latch on VDDP: X = NOR(VS, DONE) senses VS, DONE = NOR(STBY_N, X) keeps SU off while VDDP lingers (without it SU held VS at its trip)} 0 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.19p ad=0.34p ps=2.38u pd=2.68u}
C {lab_pin.sym} 20 770 0 0 {name=l89 lab=sq}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=DONE}
C {lab_pin.sym} 20 830 0 0 {name=l91 lab=SU}
C {lab_pin.sym} 20 800 0 0 {name=l92 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 800 0 0 {name=MSN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 170 770 0 0 {name=l93 lab=SU}
C {lab_pin.sym} 130 800 0 0 {name=l94 lab=DONE}
C {lab_pin.sym} 170 830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 170 800 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MXP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.057p ps=1.28u pd=0.98u}
C {lab_pin.sym} 320 770 0 0 {name=l97 lab=VDDP}
C {lab_pin.sym} 280 800 0 0 {name=l98 lab=DONE}
C {lab_pin.sym} 320 830 0 0 {name=l99 lab=xp}
C {lab_pin.sym} 320 800 0 0 {name=l100 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 800 0 0 {name=MXP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.057p ad=0.102p ps=0.98u pd=1.28u}
C {lab_pin.sym} 470 770 0 0 {name=l101 lab=xp}
C {lab_pin.sym} 430 800 0 0 {name=l102 lab=VS}
C {lab_pin.sym} 470 830 0 0 {name=l103 lab=X}
C {lab_pin.sym} 470 800 0 0 {name=l104 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MXN1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 770 0 0 {name=l105 lab=X}
C {lab_pin.sym} 580 800 0 0 {name=l106 lab=VS}
C {lab_pin.sym} 620 830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=MXN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 770 0 0 {name=l109 lab=X}
C {lab_pin.sym} 730 800 0 0 {name=l110 lab=DONE}
C {lab_pin.sym} 770 830 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 770 800 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MDP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.057p ps=1.28u pd=0.98u}
C {lab_pin.sym} 920 770 0 0 {name=l113 lab=VDDP}
C {lab_pin.sym} 880 800 0 0 {name=l114 lab=STBY_N}
C {lab_pin.sym} 920 830 0 0 {name=l115 lab=dp}
C {lab_pin.sym} 920 800 0 0 {name=l116 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 800 0 0 {name=MDP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.057p ad=0.102p ps=0.98u pd=1.28u}
C {lab_pin.sym} 1070 770 0 0 {name=l117 lab=dp}
C {lab_pin.sym} 1030 800 0 0 {name=l118 lab=X}
C {lab_pin.sym} 1070 830 0 0 {name=l119 lab=DONE}
C {lab_pin.sym} 1070 800 0 0 {name=l120 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MDN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 770 0 0 {name=l121 lab=DONE}
C {lab_pin.sym} 1180 800 0 0 {name=l122 lab=STBY_N}
C {lab_pin.sym} 1220 830 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 800 0 0 {name=MDN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1370 770 0 0 {name=l125 lab=DONE}
C {lab_pin.sym} 1330 800 0 0 {name=l126 lab=X}
C {lab_pin.sym} 1370 830 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1370 800 0 0 {name=l128 lab=VSS}
T {X trips near 0.78 V at ff, 85 C and 0.50 V at ss, -40 C (long MXN1, lower Vt, against 0.3 um PMOS), so the start-up lifts VS and, through the clamps, VGA most where leakage is high; DONE NOR fast against X} 0 880 0 0 0.15 0.15 {}
T {MLS 5 um from VDDP: lifts VS at ss -40 C against fifteen written-0 columns (0.45 mA at VS 0.6 V); bulk on VDD} 790 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MLS l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.85p ps=6.36u pd=3.18u}
C {lab_pin.sym} 770 -30 0 0 {name=l129 lab=VDDP}
C {lab_pin.sym} 730 0 0 0 {name=l130 lab=LN}
C {lab_pin.sym} 770 30 0 0 {name=l131 lab=VS}
C {lab_pin.sym} 770 0 0 0 {name=l132 lab=VDD}
