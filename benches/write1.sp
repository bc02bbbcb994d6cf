write1: one row written through sixteen columns - a 1 over a stored 0 among fifteen 0s, and all 1s
* Measures, on one row (spice/row.sp: 16 bitcells + rowctl) with the shared liftgen on VLIFT, a wordline
* driver (wldrv) and sixteen real columns (spice/column.sp: prech, sense, wdrv, 10 fF BL wire), in two
* independent copies of that slice (each with its own mismatch draw):
*   case A (XA)  word 0000 0000 1000 0000: bit 7 written 1 over a stored 0; the fifteen 0 columns
*                (stored 0101... mixed, so both a 0 over a 1 and a 0 over a 0 are written) draw the
*                written-0 current VS -> N11 -> A -> N13 -> BL from the lifted VS (R2: the lift's worst load)
*   case B (XB)  all 1s over sixteen stored 0s (every cell flips; no written-0 current)
* Figures:
*   t_ns         WL rising (50%) to the written cell's A at 90% of VDD, worst over case A's bit 7 and
*                case B's sixteen bits (row write_time)
*   t_one_ns     case A's bit 7 alone;  t_all_ns  case B's slowest bit
*   droop_mv     largest VDDP - VLIFT from WL 50% to LIFT falling, worse of the two cases (R2)
*   vlift_min_mv lowest VLIFT over that window;  vddp_min_mv  lowest VDDP over the write
*   vs_lift_mv   case A's VS at the middle of the lift (what the fifteen written-0 currents leave of it)
*   errors       cells whose A is on the wrong side of VDD/2 at the end (after VS is grounded, WL is
*                down and the bitlines are precharged again), both cases, all 32 cells; plus one for
*                each measure that found nothing (a 1 that never reached 90%), and then no other
*                figure is printed
* Sequence (the sequencer's write order, one 50 MHz access half): precharge off (PRE_N rises) 2.0 ns,
* WDEN 2.2 ns, LIFT 2.4 ns (VLIFT up before WL: the row's lift switch opens only with WL and LIFT both
* high, so the lift starts with WL), wordline driver input 2.6 ns; LIFT falls 8.0 ns (VS grounded
* before WL falls: R1), WL input falls 8.5 ns, WDEN 9.0 ns, PRE_N 9.4 ns; end 12 ns.
* Controls from sources through 200 ohm with 100 ps edges (the sequencer's stdcell outputs); D0..D15
* steady through 200 ohm, write-data latch transparent (DCAP = 0); ISO = 0, STBY = 0, QLE = 0.
* Loads: VDDP behind the header's two stacked PMOS (40/0.3 um each, as in stbyctl, gates low: awake)
* with the domain's own 1 pF, 3 pF of decoupling behind 50 ohm and 20 kohm for its mean current (as in
* the stbyctl bench); VLIFT also carries the other fifteen rows' lift switches (off); each BL also
* carries the other fifteen rows' access devices (off), as one NMOS of their total width and drain area.
.include $ROOT/spice/row.sp
.include $ROOT/spice/column.sp
VDD VDD 0 {vdd}
VISO ISO 0 0
VSTB STBY 0 0
VSTBN STBY_N 0 {vdd}
VQLE QLE 0 0
VDCAP DCAP 0 0
VPRE pres 0 PWL(0 0 2.0n 0 2.1n {vdd} 9.4n {vdd} 9.5n 0)
VWDEN wdens 0 PWL(0 0 2.2n 0 2.3n {vdd} 9.0n {vdd} 9.1n 0)
VLIFT lifts 0 PWL(0 0 2.4n 0 2.5n {vdd} 8.0n {vdd} 8.1n 0)
VWLIN wlins 0 PWL(0 0 2.6n 0 2.7n {vdd} 8.5n {vdd} 8.6n 0)
VD1 dhs 0 {vdd}
VD0 dls 0 0

* one slice: header + VDDP domain, liftgen, wordline driver, row, sixteen columns and the other rows' loads
.subckt wslice D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PRES WDENS LIFTS WLINS ISO STBY STBY_N QLE DCAP VDD VSS
XHD1 hm VSS VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XHD2 VDDP VSS hm VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
CDOM VDDP VSS 1p
RDEC VDDP dec 50
CDEC dec VSS 3p
RDOM VDDP VSS 20k
RPRE PRES PRE_N 200
RWDEN WDENS WDEN 200
RLIFT LIFTS LIFT 200
RWLIN WLINS WLIN 200
XLG VLIFT LIFT VDDP VDD VSS liftgen
XWD WL WLIN ISO VDDP VDD VSS wldrv
XROW BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL LIFT VLIFT STBY STBY_N VDDP VDD VSS row
RD0 D0 d0 200
XCOL0 BL0 d0 Q0 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL0 BL0 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD1 D1 d1 200
XCOL1 BL1 d1 Q1 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL1 BL1 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD2 D2 d2 200
XCOL2 BL2 d2 Q2 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL2 BL2 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD3 D3 d3 200
XCOL3 BL3 d3 Q3 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL3 BL3 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD4 D4 d4 200
XCOL4 BL4 d4 Q4 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL4 BL4 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD5 D5 d5 200
XCOL5 BL5 d5 Q5 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL5 BL5 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD6 D6 d6 200
XCOL6 BL6 d6 Q6 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL6 BL6 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD7 D7 d7 200
XCOL7 BL7 d7 Q7 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL7 BL7 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD8 D8 d8 200
XCOL8 BL8 d8 Q8 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL8 BL8 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD9 D9 d9 200
XCOL9 BL9 d9 Q9 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL9 BL9 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD10 D10 d10 200
XCOL10 BL10 d10 Q10 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL10 BL10 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD11 D11 d11 200
XCOL11 BL11 d11 Q11 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL11 BL11 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD12 D12 d12 200
XCOL12 BL12 d12 Q12 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL12 BL12 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD13 D13 d13 200
XCOL13 BL13 d13 Q13 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL13 BL13 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD14 D14 d14 200
XCOL14 BL14 d14 Q14 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL14 BL14 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
RD15 D15 d15 200
XCOL15 BL15 d15 Q15 PRE_N QLE WDEN DCAP ISO VDDP VDD VSS column
XBL15 BL15 VSS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=14.7u pd=14.7u
XLS0 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS1 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS2 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS3 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS4 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS5 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS6 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS7 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS8 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS9 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS10 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS11 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS12 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS13 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLS14 VSS VDD VLIFT VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends
XA dls dls dls dls dls dls dls dhs dls dls dls dls dls dls dls dls pres wdens lifts wlins ISO STBY STBY_N QLE DCAP VDD 0 wslice
XB dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs dhs pres wdens lifts wlins ISO STBY STBY_N QLE DCAP VDD 0 wslice
* stored words: A bits 0..15 = 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 but bit 7 = 0; B all 0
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
.csparam vddc = {vdd}
.control
tran 5p 12n 0 10p
let vh = vddc/2
let v90 = 0.9*vddc
* every measure starts at -1: a measure that finds nothing keeps it, is counted in nfail, and then
* no timing or droop figure is printed and errors carries the count
let twa = -1
let twb = -1
let ta = -1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tb{$k} = -1
end
let dra = -1
let drb = -1
let vla = -1
let vlb = -1
let vpa = -1
let vpb = -1
let vsa = -1
* WL 50% rising in each slice
meas tran twa when v(xa.wl)=$&vh rise=1
meas tran twb when v(xb.wl)=$&vh rise=1
* case A: bit 7
meas tran ta trig v(xa.wl) val=$&vh rise=1 targ v(xa.xrow.xc7.a) val=$&v90 rise=1
* case B: all sixteen bits
* ({$k}, not $k: ngspice would read xc$k.a as the variable k.a)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tb{$k} trig v(xb.wl) val=$&vh rise=1 targ v(xb.xrow.xc{$k}.a) val=$&v90 rise=1
end
* VLIFT droop below VDDP from WL 50% to LIFT falling; VDDP over the write; case A's VS mid-lift
let dva = v(xa.vddp) - v(xa.vlift)
let dvb = v(xb.vddp) - v(xb.vlift)
if twa > 0
  meas tran dra max dva from=$&twa to=8n
  meas tran vla min v(xa.vlift) from=$&twa to=8n
end
if twb > 0
  meas tran drb max dvb from=$&twb to=8n
  meas tran vlb min v(xb.vlift) from=$&twb to=8n
end
meas tran vpa min v(xa.vddp) from=2n to=9.5n
meas tran vpb min v(xb.vddp) from=2n to=9.5n
meas tran vsa find v(xa.xrow.vs) at=5.3n
let nfail = 0
if twa < 0
  let nfail = nfail + 1
end
if twb < 0
  let nfail = nfail + 1
end
if ta < 0
  let nfail = nfail + 1
end
if dra < -0.5
  let nfail = nfail + 1
end
if drb < -0.5
  let nfail = nfail + 1
end
if vla < 0
  let nfail = nfail + 1
end
if vlb < 0
  let nfail = nfail + 1
end
if vpa < 0
  let nfail = nfail + 1
end
if vpb < 0
  let nfail = nfail + 1
end
if vsa < 0
  let nfail = nfail + 1
end
let t_one_ns = ta*1e9
* case B's slowest bit; each of its sixteen measures that found nothing counts in nfail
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
let droop_mv = 1000*dra
if drb > dra
  let droop_mv = 1000*drb
end
let vlift_min_mv = 1000*vla
if vlb < vla
  let vlift_min_mv = 1000*vlb
end
let vddp_min_mv = 1000*vpa
if vpb < vpa
  let vddp_min_mv = 1000*vpb
end
let vs_lift_mv = 1000*vsa
* errors: every cell's A at the end against the word written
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
  print t_ns t_one_ns t_all_ns droop_mv vlift_min_mv vddp_min_mv vs_lift_mv errors
else
  let errors = errors + nfail
  echo "write1: $&nfail measures found nothing; no timing or droop figure"
  print errors
end
.endc
.end
