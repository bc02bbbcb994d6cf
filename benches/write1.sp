write1: a 1 written over a stored 0 in one row, beside fifteen written 0s and in an all-1 word
.include $ROOT/spice/row.sp
.include $ROOT/spice/column.sp
VDD VDD 0 {vdd}
VISO ISO 0 0
VSTB STBY 0 0
VSTBN STBY_N 0 {vdd}
VQLE QLE 0 0
VDCAP DCAP 0 0

* WRITE PHASES
* DC start in idle (precharge on), then the sequencer's order: precharge off, WDEN, LIFT, WL;
* LIFT falls before WL so that VS is grounded while the word is still selected.
VPRE pres 0 PWL(0 0 0.1n 0 0.2n {vdd} 5.4n {vdd} 5.5n 0)
VWDEN wdens 0 PWL(0 0 0.2n 0 0.3n {vdd} 5.0n {vdd} 5.1n 0)
VLIFT lifts 0 PWL(0 0 0.4n 0 0.5n {vdd} 4.0n {vdd} 4.1n 0)
VWLIN wlins 0 PWL(0 0 0.6n 0 0.7n {vdd} 4.5n {vdd} 4.6n 0)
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
XB dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs pres wdens lifts wlins ISO STBY STBY_N QLE DCAP VDD 0 wslice

* STORED WORDS
* A: 1010... with bit 7 at 0, so its fifteen 0s write over both a 0 and a 1; B: all 0
.nodeset v(xa.xrow.xc0.a)=0 v(xa.xrow.xc0.b)={vdd} v(xa.xrow.xc1.a)={vdd} v(xa.xrow.xc1.b)=0
+ v(xa.xrow.xc2.a)=0 v(xa.xrow.xc2.b)={vdd} v(xa.xrow.xc3.a)={vdd} v(xa.xrow.xc3.b)=0
+ v(xa.xrow.xc4.a)=0 v(xa.xrow.xc4.b)={vdd} v(xa.xrow.xc5.a)={vdd} v(xa.xrow.xc5.b)=0
+ v(xa.xrow.xc6.a)=0 v(xa.xrow.xc6.b)={vdd} v(xa.xrow.xc7.a)=0 v(xa.xrow.xc7.b)={vdd}
+ v(xa.xrow.xc8.a)=0 v(xa.xrow.xc8.b)={vdd} v(xa.xrow.xc9.a)={vdd} v(xa.xrow.xc9.b)=0
+ v(xa.xrow.xc10.a)=0 v(xa.xrow.xc10.b)={vdd} v(xa.xrow.xc11.a)={vdd} v(xa.xrow.xc11.b)=0
+ v(xa.xrow.xc12.a)=0 v(xa.xrow.xc12.b)={vdd} v(xa.xrow.xc13.a)={vdd} v(xa.xrow.xc13.b)=0
+ v(xa.xrow.xc14.a)=0 v(xa.xrow.xc14.b)={vdd} v(xa.xrow.xc15.a)={vdd} v(xa.xrow.xc15.b)=0
+ v(xb.xrow.xc0.a)=0 v(xb.xrow.xc0.b)={vdd} v(xb.xrow.xc1.a)=0 v(xb.xrow.xc1.b)={vdd}
+ v(xb.xrow.xc2.a)=0 v(xb.xrow.xc2.b)={vdd} v(xb.xrow.xc3.a)=0 v(xb.xrow.xc3.b)={vdd}
+ v(xb.xrow.xc4.a)=0 v(xb.xrow.xc4.b)={vdd} v(xb.xrow.xc5.a)=0 v(xb.xrow.xc5.b)={vdd}
+ v(xb.xrow.xc6.a)=0 v(xb.xrow.xc6.b)={vdd} v(xb.xrow.xc7.a)=0 v(xb.xrow.xc7.b)={vdd}
+ v(xb.xrow.xc8.a)=0 v(xb.xrow.xc8.b)={vdd} v(xb.xrow.xc9.a)=0 v(xb.xrow.xc9.b)={vdd}
+ v(xb.xrow.xc10.a)=0 v(xb.xrow.xc10.b)={vdd} v(xb.xrow.xc11.a)=0 v(xb.xrow.xc11.b)={vdd}
+ v(xb.xrow.xc12.a)=0 v(xb.xrow.xc12.b)={vdd} v(xb.xrow.xc13.a)=0 v(xb.xrow.xc13.b)={vdd}
+ v(xb.xrow.xc14.a)=0 v(xb.xrow.xc14.b)={vdd} v(xb.xrow.xc15.a)=0 v(xb.xrow.xc15.b)={vdd}
.ic v(xa.xrow.xc0.a)=0 v(xa.xrow.xc0.b)={vdd} v(xa.xrow.xc1.a)={vdd} v(xa.xrow.xc1.b)=0
+ v(xa.xrow.xc2.a)=0 v(xa.xrow.xc2.b)={vdd} v(xa.xrow.xc3.a)={vdd} v(xa.xrow.xc3.b)=0
+ v(xa.xrow.xc4.a)=0 v(xa.xrow.xc4.b)={vdd} v(xa.xrow.xc5.a)={vdd} v(xa.xrow.xc5.b)=0
+ v(xa.xrow.xc6.a)=0 v(xa.xrow.xc6.b)={vdd} v(xa.xrow.xc7.a)=0 v(xa.xrow.xc7.b)={vdd}
+ v(xa.xrow.xc8.a)=0 v(xa.xrow.xc8.b)={vdd} v(xa.xrow.xc9.a)={vdd} v(xa.xrow.xc9.b)=0
+ v(xa.xrow.xc10.a)=0 v(xa.xrow.xc10.b)={vdd} v(xa.xrow.xc11.a)={vdd} v(xa.xrow.xc11.b)=0
+ v(xa.xrow.xc12.a)=0 v(xa.xrow.xc12.b)={vdd} v(xa.xrow.xc13.a)={vdd} v(xa.xrow.xc13.b)=0
+ v(xa.xrow.xc14.a)=0 v(xa.xrow.xc14.b)={vdd} v(xa.xrow.xc15.a)={vdd} v(xa.xrow.xc15.b)=0
+ v(xb.xrow.xc0.a)=0 v(xb.xrow.xc0.b)={vdd} v(xb.xrow.xc1.a)=0 v(xb.xrow.xc1.b)={vdd}
+ v(xb.xrow.xc2.a)=0 v(xb.xrow.xc2.b)={vdd} v(xb.xrow.xc3.a)=0 v(xb.xrow.xc3.b)={vdd}
+ v(xb.xrow.xc4.a)=0 v(xb.xrow.xc4.b)={vdd} v(xb.xrow.xc5.a)=0 v(xb.xrow.xc5.b)={vdd}
+ v(xb.xrow.xc6.a)=0 v(xb.xrow.xc6.b)={vdd} v(xb.xrow.xc7.a)=0 v(xb.xrow.xc7.b)={vdd}
+ v(xb.xrow.xc8.a)=0 v(xb.xrow.xc8.b)={vdd} v(xb.xrow.xc9.a)=0 v(xb.xrow.xc9.b)={vdd}
+ v(xb.xrow.xc10.a)=0 v(xb.xrow.xc10.b)={vdd} v(xb.xrow.xc11.a)=0 v(xb.xrow.xc11.b)={vdd}
+ v(xb.xrow.xc12.a)=0 v(xb.xrow.xc12.b)={vdd} v(xb.xrow.xc13.a)=0 v(xb.xrow.xc13.b)={vdd}
+ v(xb.xrow.xc14.a)=0 v(xb.xrow.xc14.b)={vdd} v(xb.xrow.xc15.a)=0 v(xb.xrow.xc15.b)={vdd}

.option klu
.csparam vddc = {vdd}
.control
save v(xa.wl) v(xb.wl) v(xa.vlift) v(xb.vlift) v(xa.vddp) v(xb.vddp) v(xa.xrow.vs)
save v(xa.xrow.xc0.a) v(xb.xrow.xc0.a)
save v(xa.xrow.xc1.a) v(xb.xrow.xc1.a)
save v(xa.xrow.xc2.a) v(xb.xrow.xc2.a)
save v(xa.xrow.xc3.a) v(xb.xrow.xc3.a)
save v(xa.xrow.xc4.a) v(xb.xrow.xc4.a)
save v(xa.xrow.xc5.a) v(xb.xrow.xc5.a)
save v(xa.xrow.xc6.a) v(xb.xrow.xc6.a)
save v(xa.xrow.xc7.a) v(xb.xrow.xc7.a)
save v(xa.xrow.xc8.a) v(xb.xrow.xc8.a)
save v(xa.xrow.xc9.a) v(xb.xrow.xc9.a)
save v(xa.xrow.xc10.a) v(xb.xrow.xc10.a)
save v(xa.xrow.xc11.a) v(xb.xrow.xc11.a)
save v(xa.xrow.xc12.a) v(xb.xrow.xc12.a)
save v(xa.xrow.xc13.a) v(xb.xrow.xc13.a)
save v(xa.xrow.xc14.a) v(xb.xrow.xc14.a)
save v(xa.xrow.xc15.a) v(xb.xrow.xc15.a)
tran 5p 6.2n 0 20p
let vh = vddc/2
let v90 = 0.9*vddc

* every measure starts at -1: one that finds nothing is counted in nfail
let twa = -1
let twb = -1
let ta = -1
let vla0 = -1
let vlb0 = -1
let vla = -1
let vpa = -1
let vpb = -1
let vsa = -1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tb{$k} = -1
end

* WL EDGES AND WRITE TIMES
meas tran twa when v(xa.wl)=$&vh rise=1
meas tran twb when v(xb.wl)=$&vh rise=1
meas tran ta trig v(xa.wl) val=$&vh rise=1 targ v(xa.xrow.xc7.a) val=$&v90 rise=1
* {$k}, not $k: ngspice reads xc$k.a as the variable k.a
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tb{$k} trig v(xb.wl) val=$&vh rise=1 targ v(xb.xrow.xc{$k}.a) val=$&v90 rise=1
end

* LIFT LEVEL AND DROOP
* VLIFT near the end of the lift, all-1 word (no written-0 current) against the word with fifteen 0s
meas tran vlb0 find v(xb.vlift) at=3.9n
meas tran vla0 find v(xa.vlift) at=3.9n
meas tran vla min v(xa.vlift) from=2n to=3.9n
meas tran vpa min v(xa.vddp) from=0.1n to=5.5n
meas tran vpb min v(xb.vddp) from=0.1n to=5.5n
meas tran vsa find v(xa.xrow.vs) at=3n

let nfail = 0
foreach name twa twb ta vla0 vlb0 vla vpa vpb vsa
  if $name < 0
    let nfail = nfail + 1
  end
end
let t_one_ns = ta*1e9
let t_all_ns = tb0*1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tbk = tb{$k}
  if tbk < 0
    let nfail = nfail + 1
  end
  if tbk*1e9 > t_all_ns
    let t_all_ns = tbk*1e9
  end
end
let t_ns = t_one_ns
if t_all_ns > t_ns
  let t_ns = t_all_ns
end
let vlift_mv = 1000*vlb0
let droop_mv = 1000*(vlb0 - vla)
let vddp_min_mv = 1000*vpa
if vpb < vpa
  let vddp_min_mv = 1000*vpb
end
let vs_lift_mv = 1000*vsa

* WORD CHECK
* every A at the end (VS grounded, WL down, bitlines precharged) against the word written
let iend = length(time)-1
let errors = 0
if v(xa.xrow.xc0.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc1.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc2.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc3.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc4.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc5.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc6.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc7.a)[iend] < vh
  let errors = errors + 1
end
if v(xa.xrow.xc8.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc9.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc10.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc11.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc12.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc13.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc14.a)[iend] > vh
  let errors = errors + 1
end
if v(xa.xrow.xc15.a)[iend] > vh
  let errors = errors + 1
end
if v(xb.xrow.xc0.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc1.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc2.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc3.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc4.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc5.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc6.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc7.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc8.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc9.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc10.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc11.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc12.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc13.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc14.a)[iend] < vh
  let errors = errors + 1
end
if v(xb.xrow.xc15.a)[iend] < vh
  let errors = errors + 1
end
if nfail = 0
  print t_ns t_one_ns t_all_ns vlift_mv droop_mv vs_lift_mv vddp_min_mv errors
else
  let errors = errors + nfail
  echo "write1: $&nfail measures found nothing; no timing or droop figure"
  print errors
end
.endc
.end
