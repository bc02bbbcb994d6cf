colread: one column with 16 real 5T cells on its bitline, read 0 / read 1 / write 1 / write 0
.include $ROOT/spice/column.sp
.param vl = {0.65*vdd}
VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VISO ISO 0 0
* CLK-like DCAP: D sampled at each access start (2, 22, 42 ... ns)
VDCAP dcaps 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
RDCAP dcaps DCAP 200
* PRE_N high from CLK rise to CLK fall (precharge in the low half)
VPRE pres 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
RPRE pres PRE_N 200
* QLE: reads only (cycles at 2, 22, 82, 102 ns): opens 0.2 ns after CLK, closes 1 ns before WL falls
VQLE qles 0 PWL(0 0 2.2n 0 2.3n {vdd} 10n {vdd} 10.1n 0 22.2n 0 22.3n {vdd} 30n {vdd} 30.1n 0
+ 82.2n 0 82.3n {vdd} 90n {vdd} 90.1n 0 102.2n 0 102.3n {vdd} 110n {vdd} 110.1n 0)
RQLE qles QLE 200
* WDEN: writes (cycles at 42, 62 ns)
VWDEN wdens 0 PWL(0 0 42.3n 0 42.4n {vdd} 51.5n {vdd} 51.6n 0 62.3n 0 62.4n {vdd} 71.5n {vdd} 71.6n 0)
RWDEN wdens WDEN 200
* D: 1 at the 42 ns edge then 0 at 43 ns (latch must hold 1); 0 at 62 ns then 1 at 63 ns (hold 0)
VD ds 0 PWL(0 {vdd} 43n {vdd} 43.1n 0 63n 0 63.1n {vdd})
RD ds D 200
* wordline driver inputs (decoder output stand-in): row 1 read at 2, row 0 read at 22, row 0
* written at 42, row 1 written at 62, row 0 read at 82, row 1 read at 102 ns; on 0.6 ns after CLK
VIN0 in0s 0 PWL(0 0 22.6n 0 22.7n {vdd} 31n {vdd} 31.1n 0 42.6n 0 42.7n {vdd} 51n {vdd} 51.1n 0
+ 82.6n 0 82.7n {vdd} 91n {vdd} 91.1n 0)
RIN0 in0s IN0 200
VIN1 in1s 0 PWL(0 0 2.6n 0 2.7n {vdd} 11n {vdd} 11.1n 0 62.6n 0 62.7n {vdd} 71n {vdd} 71.1n 0
+ 102.6n 0 102.7n {vdd} 111n {vdd} 111.1n 0)
RIN1 in1s IN1 200
* row sources: lift with WL in the writes, back to ground 1 ns before WL falls
VVS0 vs0s 0 PWL(0 0 42.9n 0 43.0n {vl} 50n {vl} 50.1n 0)
RVS0 vs0s VS0 300
VVS1 vs1s 0 PWL(0 0 62.9n 0 63.0n {vl} 70n {vl} 70.1n 0)
RVS1 vs1s VS1 300
XCOL BL D Q PRE_N QLE WDEN DCAP ISO VDDP VDD 0 column
CQ Q 0 10f
XWD0 WL0 IN0 0 ISO VDDP VDD 0 wldrv
XWD1 WL1 IN1 0 ISO VDDP VDD 0 wldrv
* the other 15 access gates and the wire of each driven WL (as in benches/decode.sp)
.subckt wlrest WL VSS
XN1 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN3 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN4 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN5 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN6 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN7 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN8 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN9 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN10 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN11 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN12 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN13 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN14 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN15 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCW WL VSS cparasitic C=9f
.ends
XR0 WL0 0 wlrest
XR1 WL1 0 wlrest
* the 16 cells of the column: row 0 stores 0, row 1 stores 1, rows 2-15 store 0
XC0 BL WL0 VS0 0 VDD 0 bitcell
XC1 BL WL1 VS1 0 VDD 0 bitcell
XC2 BL 0 0 0 VDD 0 bitcell
XC3 BL 0 0 0 VDD 0 bitcell
XC4 BL 0 0 0 VDD 0 bitcell
XC5 BL 0 0 0 VDD 0 bitcell
XC6 BL 0 0 0 VDD 0 bitcell
XC7 BL 0 0 0 VDD 0 bitcell
XC8 BL 0 0 0 VDD 0 bitcell
XC9 BL 0 0 0 VDD 0 bitcell
XC10 BL 0 0 0 VDD 0 bitcell
XC11 BL 0 0 0 VDD 0 bitcell
XC12 BL 0 0 0 VDD 0 bitcell
XC13 BL 0 0 0 VDD 0 bitcell
XC14 BL 0 0 0 VDD 0 bitcell
XC15 BL 0 0 0 VDD 0 bitcell
.ic v(xc0.a)=0 v(xc0.b)={vdd} v(xc1.a)={vdd} v(xc1.b)=0 v(bl)={vdd}
+ v(xc2.a)=0 v(xc2.b)={vdd} v(xc3.a)=0 v(xc3.b)={vdd} v(xc4.a)=0 v(xc4.b)={vdd}
+ v(xc5.a)=0 v(xc5.b)={vdd} v(xc6.a)=0 v(xc6.b)={vdd} v(xc7.a)=0 v(xc7.b)={vdd}
+ v(xc8.a)=0 v(xc8.b)={vdd} v(xc9.a)=0 v(xc9.b)={vdd} v(xc10.a)=0 v(xc10.b)={vdd}
+ v(xc11.a)=0 v(xc11.b)={vdd} v(xc12.a)=0 v(xc12.b)={vdd} v(xc13.a)=0 v(xc13.b)={vdd}
+ v(xc14.a)=0 v(xc14.b)={vdd} v(xc15.a)=0 v(xc15.b)={vdd}
.option method=gear reltol=1e-4
.tran 5p 122n
.control
save v(bl) v(q) v(qle) v(pre_n) v(wden) v(wl0) v(wl1) v(xcol.xsen.sn) v(xc0.a) v(xc1.a) v(vdd)
+ v(xc2.a) v(xc5.a) v(xc9.a) v(xc15.a)
run
let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
* read of a 0 (row 0, cycle at 22 ns)
meas tran tbs trig v(wl0) val=$&vh td=20n rise=1 targ v(xcol.xsen.sn) val=$&vh td=20n rise=1
meas tran blt find v(bl) when v(xcol.xsen.sn)=$&vh td=20n rise=1
meas tran tq trig v(wl0) val=$&vh td=20n rise=1 targ v(q) val=$&vh td=20n fall=1
* read of a 1 after a 0 (row 0 at 82 ns): Q rises when the latch opens
meas tran tq1 trig v(qle) val=$&vh td=80n rise=1 targ v(q) val=$&vh td=80n rise=1
* write 1 to row 0 (42 ns), write 0 to row 1 (62 ns)
meas tran blw1 min v(bl) from=42.4n to=51n
meas tran ta1 trig v(wl0) val=$&vh td=40n rise=1 targ v(xc0.a) val=$&v90 td=40n rise=1
meas tran tw0 trig v(wden) val=$&vh td=60n rise=1 targ v(bl) val=$&v10 td=60n fall=1
meas tran blw0 max v(bl) from=66n to=70n
meas tran ta0 trig v(wl1) val=$&vh td=60n rise=1 targ v(xc1.a) val=$&v10 td=60n fall=1
meas tran tpr trig v(pre_n) val=$&vh td=70n fall=1 targ v(bl) val=$&v90 td=70n rise=1
* reads: Q just before QLE closes
meas tran q1 find v(q) at=9.9n
meas tran q2 find v(q) at=29.9n
meas tran q3 find v(q) at=89.9n
meas tran q4 find v(q) at=109.9n
meas tran a0 find v(xc0.a) at=60n
meas tran a1 find v(xc1.a) at=80n
meas tran dmax max v(xc2.a) from=1n to=122n
meas tran dmax5 max v(xc5.a) from=1n to=122n
meas tran dmax9 max v(xc9.a) from=1n to=122n
meas tran dmax15 max v(xc15.a) from=1n to=122n
let errors = (q1 lt vh) + (q2 gt vh) + (q3 lt vh) + (q4 gt vh) + (a0 lt vh) + (a1 gt vh)
+ + (dmax gt vh) + (dmax5 gt vh) + (dmax9 gt vh) + (dmax15 gt vh)
let t_bl_sense_ns = tbs*1e9
let t_q_ns = tq*1e9
let t_qle_q_ns = tq1*1e9
let bl_trip_pct = 100*blt/(2*vh)
let t_wbl0_ns = tw0*1e9
let bl_w1_min_pct = 100*blw1/(2*vh)
let bl_w0_max_mv = blw0*1000
let t_a1_ns = ta1*1e9
let t_a0_ns = ta0*1e9
let t_prech_ns = tpr*1e9
echo "t_bl_sense_ns = $&t_bl_sense_ns"
echo "t_q_ns = $&t_q_ns"
echo "t_qle_q_ns = $&t_qle_q_ns"
echo "bl_trip_pct = $&bl_trip_pct"
echo "t_wbl0_ns = $&t_wbl0_ns"
echo "bl_w1_min_pct = $&bl_w1_min_pct"
echo "bl_w0_max_mv = $&bl_w0_max_mv"
echo "t_a1_ns = $&t_a1_ns"
echo "t_a0_ns = $&t_a0_ns"
echo "t_prech_ns = $&t_prech_ns"
echo "errors = $&errors"
.endc
.end
