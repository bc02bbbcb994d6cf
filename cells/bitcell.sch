v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bitcell: 5T single-ended SRAM cell; stored bit = node A (BL side). N13 connects BL to A; INV1 (P11/N11, source VS) drives A from B; INV2 (P12/N12, source VSB) drives B from A.} -400 -300 0 0 0.25 0.25 {}
T {ports: BL WL VS VSB VDD VSS (VS, VSB: the row's driver-source nodes from rowctl; bulks on VDD / VSS)} -400 -270 0 0 0.25 0.25 {}
T {sizes: read ratio N11/N13 = 3 and a low INV2 trip (N12 wide, P12 long) set read SNM against the lift window (write by VS lift above INV2 trip, zeros by N13 over weak P11); see the reason beside each device} -400 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN13 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {N13 access, minimum: the weak side of the read ratio; still pulls A under P11 in a write of 0 (twice P11's drive)} -330 150 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 70 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -220 100 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -180 130 0 0 {name=l3 lab=A}
C {lab_pin.sym} -180 100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {P11 0.15/0.5: off in a stored 0 with VDD - VS across it in standby; long L cuts its leak from 0.70 to 0.12 nA at ff 85 C (leakage gate), 256 cells 180 -> 31 nA; weak, so N13 writes a 0 over it; still pulls A to VDD after INV2 flips in a lift} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN11 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
T {N11 3 x N13: keeps A of a read 0 low against N13 and the ground stack's 42 mV; at 0.36 um read SNM was 136 mV nominal, 88 mV worst of 40 at ff 85 C, at 0.45 um 166 / 121 mV (rsnm); source on VS for the lift} 40 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=A}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=B}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=VS}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP12 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {P12 long (0.5 um): lowers INV2 trip so a lift of about the clamp diode's Vgs flips a stored 0 (R1); off in a stored 1 in standby: 0.12 nA at ff 85 C against 0.24 nA at L 0.30 (leakage gate)} 340 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=B}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN12 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {N12 strong (2 x P12 width, shorter): the low INV2 trip of the asymmetric cell; source on VSB, grounded while VS lifts} 340 130 0 0 0.15 0.15 {}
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
