entry: one row's standby entry - VS from ground to its settled clamp level, start-up then off
* Measures, on one row (spice/row.sp: 16 bitcells + rowctl) with the shared liftgen on VLIFT, its
* sixteen bitlines held at VDD by their precharge PMOS (PRE_N low, as in standby) and WL held low:
*   vs_settled_mv   settled VS (= VSB, joined): the leakage balance, from a DC solution with VDDP = 0,
*                   STBY = 1 and node sets for the stored word (a transient cannot reach it: R13)
*   i_row_na        the row's VDD current in that DC solution (cells + rowctl, R11)
*   settle_ns       STBY rising (50%) to VS at 90% of vs_settled_mv (row clamp_startup, entry stretch)
*   vs_peak_mv      highest VS in the entry transient (the start-up peak, R6)
*   vs_end_mv       VS at the end of the transient
*   vsb_gap_mv      largest |VS - VSB| after the entry (the join holds both)
*   startup_off_v   start-up follower gate SU at the end (off: about 0 V; VDDP still up)
*   errors          stored bits changed at the end of the transient (node A on the wrong side of VDD/2)
*   wake_ns         a wake 30 ns into the entry (VS and VSB near the start-up peak): STBY falling (50%)
*                   to both VS and VSB below 50 mV
*   vsb_vs_min_mv   lowest VSB - VS in the wake (negative = VSB grounded ahead of VS: the write-lift
*                   state that flips a stored 0 at a high VS)
*   vsb_vs_max_mv   highest VSB - VS in the wake (positive = VS grounded ahead of VSB: a stored 1's B
*                   then drives INV1 above its own ground)
*   errors          also checked 40 ns after that wake
* Sequence as stbyctl makes it: iso first (WL low, precharge on: here from the start); entry: STBY rises
* at 10 ns, the header turns off 1 ns later; wake at 40 ns: header on and STBY low at once; a second
* entry at 100 ns that runs to 1.2 us (start-up off state, VS decaying towards its settled level).
* STBY/STBY_N through 1 kohm into 50 fF (16 rows' gates).
* Stored word: 0011 0101 1100 1010 (bits 15..0), mixed so that both cell states leak into VS and VSB.
* The DC solution has two answers at cold corners: the settled one (word kept) and one where VS sits near
* VDD/2 and the word is lost; the node sets on VS and VSB steer it to the first, and a solution that lost
* the word is not printed (settle_ns then fails: nothing to settle to).
.include $ROOT/spice/row.sp
.param tsb = 10n
VDD VDD 0 {vdd}
* VDDP behind a header PMOS (20 um, as a stand-in for stbyctl's) with the domain's decoupling and load.
* The DC solution takes 2 pF || 20 kohm (VDDP collapsed); the transient takes 2 pF || 1 Mohm: the
* domain leaks microamperes at ff and 85 C and far less cold, so after the header opens VDDP lingers
* for microseconds. With 20 kohm VDDP fell in 40 ns and took the start-up's gate down with it, which
* hid whether the start-up ends itself on its sensed level.
* DC values (header off, STBY = 1) are the settled standby state used by the .op.
VHG hgs 0 dc {vdd} pwl(0 0 11n 0 11.2n {vdd} 40n {vdd} 40.2n 0 101n 0 101.2n {vdd})
RHG hgs HG 200
VDDH vddh 0 {vdd}
XHDR VDDP HG vddh vddh sg13_lv_pmos w=20u l=0.13u ng=10 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
CVDDP VDDP 0 2p
RDOM VDDP 0 20k
VSTB stbys 0 dc {vdd} pwl(0 0 {tsb} 0 {tsb+100p} {vdd} 40n {vdd} 40.1n 0 100n 0 100.1n {vdd})
RSTB stbys STBY 1k
CSTB STBY 0 50f
VSTBN stbns 0 dc 0 pwl(0 {vdd} {tsb} {vdd} {tsb+100p} 0 40n 0 40.1n {vdd} 100n {vdd} 100.1n 0)
RSTBN stbns STBY_N 1k
CSTBN STBY_N 0 50f
* WL held low by its driver's keeper; LIFT low (sequencer reset under iso)
RWL WL 0 1k
RLIFT LIFT 0 1k
VPRE PRE_N 0 0
XLG VLIFT LIFT VDDP VDD 0 liftgen
XROW BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL LIFT VLIFT STBY STBY_N VDDP VDD 0 row
XP0 BL0 PRE_N VDD prech
XP1 BL1 PRE_N VDD prech
XP2 BL2 PRE_N VDD prech
XP3 BL3 PRE_N VDD prech
XP4 BL4 PRE_N VDD prech
XP5 BL5 PRE_N VDD prech
XP6 BL6 PRE_N VDD prech
XP7 BL7 PRE_N VDD prech
XP8 BL8 PRE_N VDD prech
XP9 BL9 PRE_N VDD prech
XP10 BL10 PRE_N VDD prech
XP11 BL11 PRE_N VDD prech
XP12 BL12 PRE_N VDD prech
XP13 BL13 PRE_N VDD prech
XP14 BL14 PRE_N VDD prech
XP15 BL15 PRE_N VDD prech
* stored word (bit k = node A of cell k): bits 0..15 = 0 1 0 1 0 0 1 1 1 0 1 0 1 1 0 0
.nodeset v(xrow.xc0.a)=0 v(xrow.xc0.b)={vdd} v(xrow.xc1.a)={vdd} v(xrow.xc1.b)=0
+ v(xrow.xc2.a)=0 v(xrow.xc2.b)={vdd} v(xrow.xc3.a)={vdd} v(xrow.xc3.b)=0
+ v(xrow.xc4.a)=0 v(xrow.xc4.b)={vdd} v(xrow.xc5.a)=0 v(xrow.xc5.b)={vdd}
+ v(xrow.xc6.a)={vdd} v(xrow.xc6.b)=0 v(xrow.xc7.a)={vdd} v(xrow.xc7.b)=0
+ v(xrow.xc8.a)={vdd} v(xrow.xc8.b)=0 v(xrow.xc9.a)=0 v(xrow.xc9.b)={vdd}
+ v(xrow.xc10.a)={vdd} v(xrow.xc10.b)=0 v(xrow.xc11.a)=0 v(xrow.xc11.b)={vdd}
+ v(xrow.xc12.a)={vdd} v(xrow.xc12.b)=0 v(xrow.xc13.a)={vdd} v(xrow.xc13.b)=0
+ v(xrow.xc14.a)=0 v(xrow.xc14.b)={vdd} v(xrow.xc15.a)=0 v(xrow.xc15.b)={vdd}
+ v(xrow.vs)=0.2 v(xrow.vsb)=0.2 v(xrow.xctl.su)=0 v(xrow.xctl.x)=0 v(xrow.xctl.done)=0
.ic v(xrow.xc0.a)=0 v(xrow.xc0.b)={vdd} v(xrow.xc1.a)={vdd} v(xrow.xc1.b)=0
+ v(xrow.xc2.a)=0 v(xrow.xc2.b)={vdd} v(xrow.xc3.a)={vdd} v(xrow.xc3.b)=0
+ v(xrow.xc4.a)=0 v(xrow.xc4.b)={vdd} v(xrow.xc5.a)=0 v(xrow.xc5.b)={vdd}
+ v(xrow.xc6.a)={vdd} v(xrow.xc6.b)=0 v(xrow.xc7.a)={vdd} v(xrow.xc7.b)=0
+ v(xrow.xc8.a)={vdd} v(xrow.xc8.b)=0 v(xrow.xc9.a)=0 v(xrow.xc9.b)={vdd}
+ v(xrow.xc10.a)={vdd} v(xrow.xc10.b)=0 v(xrow.xc11.a)=0 v(xrow.xc11.b)={vdd}
+ v(xrow.xc12.a)={vdd} v(xrow.xc12.b)=0 v(xrow.xc13.a)={vdd} v(xrow.xc13.b)=0
+ v(xrow.xc14.a)=0 v(xrow.xc14.b)={vdd} v(xrow.xc15.a)=0 v(xrow.xc15.b)={vdd}
.csparam vddc = {vdd}
.control
* 1) settled standby: DC solution at the sources' DC values (VDDP = 0, STBY = 1, STBY_N = 0)
op
let vs_dc = v(xrow.vs)
let vsb_dc = v(xrow.vsb)
let ok_dc = 0
if (v(xrow.xc1.a) > vddc/2) & (v(xrow.xc0.a) < vddc/2) & (v(xrow.xc15.a) < vddc/2) & (v(xrow.xc13.a) > vddc/2)
  let ok_dc = 1
end
let i_dc = -i(VDD)
set vsdc = $&vs_dc
if ok_dc = 1
  let vs_settled_mv = vs_dc*1000
  let i_row_na = i_dc*1e9
  let vsb_settled_mv = vsb_dc*1000
  print vs_settled_mv vsb_settled_mv i_row_na
else
  echo "entry: the DC solution lost the stored word (VS = $vsdc V): no settled level"
  let vs_dc = 100
  set vsdc = $&vs_dc
end
* 2) the entry transient, from the awake state (t = 0 values of the PWL sources)
alter RDOM = 1meg
tran 10p 1200n 0 1n
let vh = vddc/2
let v90 = 0.9*$vsdc
meas tran m_settle trig v(STBY) val=$&vh rise=1 targ v(xrow.vs) val=$&v90 rise=1
let vsmx = max(v(xrow.vs), v(xrow.vsb))
meas tran m_wake trig v(STBY) val=$&vh fall=1 targ vsmx val=0.05 fall=1 td=40n
let dsb = v(xrow.vsb) - v(xrow.vs)
meas tran m_dsb min dsb from=40n to=100n
meas tran m_dsbx max dsb from=40n to=100n
meas tran m_vsmax max v(xrow.vs) from=10n to=1200n
meas tran m_vsend find v(xrow.vs) at=1199n
meas tran m_suend find v(xrow.xctl.su) at=1199n
let gap = abs(v(xrow.vs) - v(xrow.vsb))
meas tran m_gap max gap from=130n to=1200n
let settle_ns = (m_settle)*1e9
let wake_ns = m_wake*1e9
let vsb_vs_min_mv = m_dsb*1000
let vsb_vs_max_mv = m_dsbx*1000
let vs_peak_mv = m_vsmax*1000
let vs_end_mv = m_vsend*1000
let vsb_gap_mv = m_gap*1000
let startup_off_v = m_suend
let errors = 0
let iw = 0
let iend = length(time)-1
while time[iw] < 90n
  let iw = iw + 1
end
let a0 = v(xrow.xc0.a)[iend]
let w0 = v(xrow.xc0.a)[iw]
if (a0 > vddc/2) | (w0 > vddc/2)
  let errors = errors + 1
end
let a1 = v(xrow.xc1.a)[iend]
let w1 = v(xrow.xc1.a)[iw]
if (a1 < vddc/2) | (w1 < vddc/2)
  let errors = errors + 1
end
let a2 = v(xrow.xc2.a)[iend]
let w2 = v(xrow.xc2.a)[iw]
if (a2 > vddc/2) | (w2 > vddc/2)
  let errors = errors + 1
end
let a3 = v(xrow.xc3.a)[iend]
let w3 = v(xrow.xc3.a)[iw]
if (a3 < vddc/2) | (w3 < vddc/2)
  let errors = errors + 1
end
let a4 = v(xrow.xc4.a)[iend]
let w4 = v(xrow.xc4.a)[iw]
if (a4 > vddc/2) | (w4 > vddc/2)
  let errors = errors + 1
end
let a5 = v(xrow.xc5.a)[iend]
let w5 = v(xrow.xc5.a)[iw]
if (a5 > vddc/2) | (w5 > vddc/2)
  let errors = errors + 1
end
let a6 = v(xrow.xc6.a)[iend]
let w6 = v(xrow.xc6.a)[iw]
if (a6 < vddc/2) | (w6 < vddc/2)
  let errors = errors + 1
end
let a7 = v(xrow.xc7.a)[iend]
let w7 = v(xrow.xc7.a)[iw]
if (a7 < vddc/2) | (w7 < vddc/2)
  let errors = errors + 1
end
let a8 = v(xrow.xc8.a)[iend]
let w8 = v(xrow.xc8.a)[iw]
if (a8 < vddc/2) | (w8 < vddc/2)
  let errors = errors + 1
end
let a9 = v(xrow.xc9.a)[iend]
let w9 = v(xrow.xc9.a)[iw]
if (a9 > vddc/2) | (w9 > vddc/2)
  let errors = errors + 1
end
let a10 = v(xrow.xc10.a)[iend]
let w10 = v(xrow.xc10.a)[iw]
if (a10 < vddc/2) | (w10 < vddc/2)
  let errors = errors + 1
end
let a11 = v(xrow.xc11.a)[iend]
let w11 = v(xrow.xc11.a)[iw]
if (a11 > vddc/2) | (w11 > vddc/2)
  let errors = errors + 1
end
let a12 = v(xrow.xc12.a)[iend]
let w12 = v(xrow.xc12.a)[iw]
if (a12 < vddc/2) | (w12 < vddc/2)
  let errors = errors + 1
end
let a13 = v(xrow.xc13.a)[iend]
let w13 = v(xrow.xc13.a)[iw]
if (a13 < vddc/2) | (w13 < vddc/2)
  let errors = errors + 1
end
let a14 = v(xrow.xc14.a)[iend]
let w14 = v(xrow.xc14.a)[iw]
if (a14 > vddc/2) | (w14 > vddc/2)
  let errors = errors + 1
end
let a15 = v(xrow.xc15.a)[iend]
let w15 = v(xrow.xc15.a)[iw]
if (a15 > vddc/2) | (w15 > vddc/2)
  let errors = errors + 1
end
print settle_ns vs_peak_mv vs_end_mv vsb_gap_mv startup_off_v wake_ns vsb_vs_min_mv vsb_vs_max_mv errors
.endc
.end
