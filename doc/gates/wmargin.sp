wmargin gate: transient write margins of one row through the real lift
.include $ROOT/spice/row.sp
.include $ROOT/spice/column.sp
VDD VDD 0 {vdd}
VISO ISO 0 0
VSTB STBY 0 0
VSTBN STBY_N 0 {vdd}
VQLE QLE 0 0
VDCAP DCAP 0 0

* WRITE PHASES
VPRE pres 0 PWL(0 0 0.1n 0 0.2n {vdd})
VWDEN wdens 0 PWL(0 0 0.2n 0 0.3n {vdd})
VLIFT lifts 0 PWL(0 0 0.4n 0 0.5n {vdd})
VWLIN wlins 0 PWL(0 0 0.6n 0 0.7n {vdd})
VD1 dhs 0 {vdd}
VD0 dls 0 0

.subckt wslice D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PRES WDENS LIFTS WLINS ISO STBY STBY_N QLE DCAP VDD VSS

* VDDP DOMAIN
XHD1 hm VSS VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XHD2 VDDP VSS hm VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XCDOM VDDP VSS cparasitic C=1p
XRDEC VDDP dec VSS rsil w=2e-6 l=14e-6 m=1 b=0
XCDEC dec VSS cap_cmim w=45e-6 l=45e-6 m=1
XRDOM VDDP VSS VSS rppd w=0.5e-6 l=38.5e-6 m=1 b=0

* CONTROLS
RPREN PRES PRE_N 200
RWDEN WDENS WDEN 200
RLIFT LIFTS LIFT 200
RWLIN WLINS WLIN 200

* ROW UNDER TEST
XLG VLIFT LIFT VDDP VDD VSS liftgen
XWD WL WLIN LIFT ISO VDDP VDD VSS wldrv
XROW BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL LIFT VLIFT STBY STBY_N VGA VDDP VDD VSS row
XFOOT VGA STBY_N VSS footer

* COLUMNS
* each BL also carries the other fifteen rows' access devices, off
RD0 D0 d0 200
XCOL0 BL0 d0 Q0 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL0 BL0 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD1 D1 d1 200
XCOL1 BL1 d1 Q1 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL1 BL1 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD2 D2 d2 200
XCOL2 BL2 d2 Q2 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL2 BL2 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD3 D3 d3 200
XCOL3 BL3 d3 Q3 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL3 BL3 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD4 D4 d4 200
XCOL4 BL4 d4 Q4 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL4 BL4 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD5 D5 d5 200
XCOL5 BL5 d5 Q5 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL5 BL5 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD6 D6 d6 200
XCOL6 BL6 d6 Q6 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL6 BL6 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD7 D7 d7 200
XCOL7 BL7 d7 Q7 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL7 BL7 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD8 D8 d8 200
XCOL8 BL8 d8 Q8 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL8 BL8 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD9 D9 d9 200
XCOL9 BL9 d9 Q9 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL9 BL9 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD10 D10 d10 200
XCOL10 BL10 d10 Q10 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL10 BL10 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD11 D11 d11 200
XCOL11 BL11 d11 Q11 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL11 BL11 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD12 D12 d12 200
XCOL12 BL12 d12 Q12 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL12 BL12 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD13 D13 d13 200
XCOL13 BL13 d13 Q13 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL13 BL13 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD14 D14 d14 200
XCOL14 BL14 d14 Q14 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL14 BL14 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u
RD15 D15 d15 200
XCOL15 BL15 d15 Q15 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL15 BL15 VSS VSS VSS sg13_lv_nmos w=6.75u l=0.5u ng=1 m=1 as=2.3p ad=2.3p ps=23.7u pd=23.7u

* other fifteen rows' lift switches on VLIFT, off
XLS0 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS1 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS2 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS3 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS4 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS5 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS6 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS7 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS8 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS9 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS10 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS11 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS12 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS13 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XLS14 VSS VDD VLIFT VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1 as=7.48p ad=6.8p ps=29.48u pd=26.8u
.ends

XA dls dls dls dls dls dls dls dhs dls dls dls dls dls dls dls dls pres wdens lifts wlins ISO STBY STBY_N QLE DCAP VDD 0 wslice

* INV2 TRIP PROBES
* open in the transient; after it, each forces one cell's A for a DC sweep of its own INV2
VF7 F7 0 0
RF7 F7 xa.xrow.xc7.a 1e12
VF6 F6 0 0
RF6 F6 xa.xrow.xc6.a 1e12

* STORED WORD
.nodeset v(xa.xrow.xc0.a)=0 v(xa.xrow.xc0.b)={vdd} v(xa.xrow.xc1.a)={vdd} v(xa.xrow.xc1.b)=0
+ v(xa.xrow.xc2.a)=0 v(xa.xrow.xc2.b)={vdd} v(xa.xrow.xc3.a)={vdd} v(xa.xrow.xc3.b)=0
+ v(xa.xrow.xc4.a)=0 v(xa.xrow.xc4.b)={vdd} v(xa.xrow.xc5.a)={vdd} v(xa.xrow.xc5.b)=0
+ v(xa.xrow.xc6.a)=0 v(xa.xrow.xc6.b)={vdd} v(xa.xrow.xc7.a)=0 v(xa.xrow.xc7.b)={vdd}
+ v(xa.xrow.xc8.a)=0 v(xa.xrow.xc8.b)={vdd} v(xa.xrow.xc9.a)={vdd} v(xa.xrow.xc9.b)=0
+ v(xa.xrow.xc10.a)=0 v(xa.xrow.xc10.b)={vdd} v(xa.xrow.xc11.a)={vdd} v(xa.xrow.xc11.b)=0
+ v(xa.xrow.xc12.a)=0 v(xa.xrow.xc12.b)={vdd} v(xa.xrow.xc13.a)={vdd} v(xa.xrow.xc13.b)=0
+ v(xa.xrow.xc14.a)=0 v(xa.xrow.xc14.b)={vdd} v(xa.xrow.xc15.a)={vdd} v(xa.xrow.xc15.b)=0
.ic v(xa.xrow.xc0.a)=0 v(xa.xrow.xc0.b)={vdd} v(xa.xrow.xc1.a)={vdd} v(xa.xrow.xc1.b)=0
+ v(xa.xrow.xc2.a)=0 v(xa.xrow.xc2.b)={vdd} v(xa.xrow.xc3.a)={vdd} v(xa.xrow.xc3.b)=0
+ v(xa.xrow.xc4.a)=0 v(xa.xrow.xc4.b)={vdd} v(xa.xrow.xc5.a)={vdd} v(xa.xrow.xc5.b)=0
+ v(xa.xrow.xc6.a)=0 v(xa.xrow.xc6.b)={vdd} v(xa.xrow.xc7.a)=0 v(xa.xrow.xc7.b)={vdd}
+ v(xa.xrow.xc8.a)=0 v(xa.xrow.xc8.b)={vdd} v(xa.xrow.xc9.a)={vdd} v(xa.xrow.xc9.b)=0
+ v(xa.xrow.xc10.a)=0 v(xa.xrow.xc10.b)={vdd} v(xa.xrow.xc11.a)={vdd} v(xa.xrow.xc11.b)=0
+ v(xa.xrow.xc12.a)=0 v(xa.xrow.xc12.b)={vdd} v(xa.xrow.xc13.a)={vdd} v(xa.xrow.xc13.b)=0
+ v(xa.xrow.xc14.a)=0 v(xa.xrow.xc14.b)={vdd} v(xa.xrow.xc15.a)={vdd} v(xa.xrow.xc15.b)=0

.option klu
.csparam vddc = {vdd}
.control
save v(xa.wl) v(xa.xrow.xc7.a) v(xa.xrow.xc6.a) v(xa.xrow.xc7.b) v(xa.xrow.xc6.b) v(xa.xrow.vs)
tran 5p 2.2n 0 20p
let vh = vddc/2
let tw = -1
let a1 = -1
let a0 = -1
let vsl = -1
meas tran tw when v(xa.wl)=$&vh rise=1
if tw > 0
  let tm = tw + 1e-9
  meas tran a1 find v(xa.xrow.xc7.a) at=$&tm
  meas tran a0 find v(xa.xrow.xc6.a) at=$&tm
  meas tran vsl find v(xa.xrow.vs) at=$&tm
end

* INV2 trips in the write's own conditions (VSB grounded), cells 7 and 6
alter RF7 = 1m
dc VF7 0 $&vddc 5m
let vt7 = -1
meas dc vt7 when v(xa.xrow.xc7.b)=v(xa.xrow.xc7.a)
alter RF7 = 1e12
alter RF6 = 1m
dc VF6 0 $&vddc 5m
let vt6 = -1
meas dc vt6 when v(xa.xrow.xc6.b)=v(xa.xrow.xc6.a)

if tran1.tw > 0 and tran1.a1 > 0 and tran1.a0 > 0 and tran1.vsl > 0 and dc1.vt7 > 0 and dc2.vt6 > 0
  let vt2_mv = 1000*dc1.vt7
  let alift_mv = 1000*tran1.a1
  let a0_mv = 1000*tran1.a0
  let vs_mv = 1000*tran1.vsl
  let m1_mv = 1000*(tran1.a1 - dc1.vt7)
  let m0_mv = 1000*(dc2.vt6 - tran1.a0)
  print vt2_mv alift_mv a0_mv vs_mv m1_mv m0_mv
else
  echo "wmargin: a measure found nothing; no figure"
end
.endc
.end
