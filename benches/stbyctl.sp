stbyctl: entry and wake orderings, release during entry, wake from a collapsed VDDP
.param tr = 100p
VDD VDD 0 {vdd}
.subckt macroload STBY STBY_N ISO READY RST_N VDDP
* rows' ground stacks and the footer (752 um of 0.13 um NMOS gates) with their extracted wiring
XMGS 0 STBY_N 0 0 sg13_lv_nmos w=752u l=0.13u ng=94 m=1 as=255.7p ad=255.7p ps=1568u pd=1568u
XCSTN STBY_N 0 cparasitic C=0.49p
XCST STBY 0 cparasitic C=30f
* isolation gates of the wordline drivers and columns with their extracted wiring
XMIP VDDP ISO VDDP VDDP sg13_lv_pmos w=112u l=0.13u ng=16 m=1 as=38.1p ad=38.1p ps=235u pd=235u
XMIN 0 ISO 0 0 sg13_lv_nmos w=7.5u l=0.13u ng=1 m=1 as=2.55p ad=2.55p ps=15.7u pd=15.7u
XCISO ISO 0 cparasitic C=0.17p
XCRDY READY 0 cparasitic C=20f
XCRST RST_N 0 cparasitic C=20f
* VDDP domain, matched to the macro's ramp to 50% at ss
XCDOM VDDP 0 cparasitic C=2.2p
XRDOM VDDP 0 0 rppd w=0.5e-6 l=36e-6
.ends
* INSTANCE A: starts asleep, VDD through a meter
VMA VDD VDDA 0
XA ASQ ASTBY ASTBYN AISO ARDY ARSTN AVDDP VDDA 0 stbyctl
VSA ASQ 0 pwl(0 {vdd} 2n {vdd} {2n+tr} 0 40n 0 {40n+tr} {vdd} 60n {vdd} {60n+tr} 0)
XLA ASTBY ASTBYN AISO ARDY ARSTN AVDDP macroload
* a read's supply current: about 0.3 mA for 3 ns
XRRD AVDDP ARDL 0 rppd w=0.5e-6 l=7e-6
XMRD ARDL ARG 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u
VRG ARGS 0 pwl(0 0 20n 0 {20n+tr} {vdd} 23n {vdd} {23n+tr} 0)
RRG ARGS ARG 100
* INSTANCE B: awake, entry at 40 ns, release at 80 ns
XB BSQ BSTBY BSTBYN BISO BRDY BRSTN BVDDP VDD 0 stbyctl
VSB BSQ 0 pwl(0 0 40n 0 {40n+tr} {vdd} 80n {vdd} {80n+tr} 0)
XLB BSTBY BSTBYN BISO BRDY BRSTN BVDDP macroload
* INSTANCE C: awake, entry at 40 ns, release at 100 ns
XC CSQ CSTBY CSTBYN CISO CRDY CRSTN CVDDP VDD 0 stbyctl
VSC CSQ 0 pwl(0 0 40n 0 {40n+tr} {vdd} 100n {vdd} {100n+tr} 0)
XLC CSTBY CSTBYN CISO CRDY CRSTN CVDDP macroload
* A's long-sleep state: without these node sets the operating point fails at some corners
.nodeset v(AVDDP)=0 v(xa.vgb)={vdd} v(xa.nr)=0 v(AISO)={vdd} v(ARDY)=0 v(ARSTN)=0
+ v(ASTBY)={vdd} v(ASTBYN)=0 v(xa.stbyd)={vdd} v(xa.hon)=0 v(xa.hg)={vdd}
.csparam vddc = {vdd}
* maximum step: with none, the first edge after a quiet stretch stops ngspice (timestep too small)
.tran 5p 115n 0 50p
.control
save v(ASQ) v(AISO) v(ASTBY) v(ARDY) v(AVDDP) v(xa.hg) v(xa.vgb) i(VMA)
+ v(BSQ) v(BISO) v(BSTBY) v(BRDY) v(BVDDP) v(xb.hg)
+ v(CSQ) v(CISO) v(CSTBY) v(CRDY) v(CVDDP) v(xc.hg)
run
let vh = vddc/2
let v10 = 0.1*vddc
let v90 = 0.9*vddc
let oe = 0
* ---- A: DC start (long sleep) -------------------------------------------------------------
meas tran a_v0 find v(AVDDP) at=0.2n
meas tran a_iso0 find v(AISO) at=0.2n
meas tran a_i0 avg i(VMA) from=0.5n to=1.5n
let start_vddp_mv = a_v0*1000
let istby_na = a_i0*1e9
if (a_v0 > 0.05) | (a_iso0 < v90)
  let oe = oe + 1
end
* ---- A: wake from the collapsed VDDP (release at 2 ns) -------------------------------------
meas tran a_w_hon trig v(ASQ) val=$&vh fall=1 targ v(xa.hg) val=$&vh fall=1
meas tran a_w_stby trig v(ASQ) val=$&vh fall=1 targ v(ASTBY) val=$&vh fall=1
meas tran a_w_vddp trig v(ASQ) val=$&vh fall=1 targ v(AVDDP) val=$&v90 rise=1
meas tran a_w_vddp50 trig v(ASQ) val=$&vh fall=1 targ v(AVDDP) val=$&vh rise=1
meas tran a_w_good trig v(ASQ) val=$&vh fall=1 targ v(xa.vgb) val=$&vh fall=1
meas tran a_w_iso trig v(ASQ) val=$&vh fall=1 targ v(AISO) val=$&vh fall=1
meas tran a_w_rdy trig v(ASQ) val=$&vh fall=1 targ v(ARDY) val=$&vh rise=1
meas tran a_w_vr find v(AVDDP) when v(AISO)=$&vh fall=1
let wake_hon_ns = a_w_hon*1e9
let wake_stby_ns = a_w_stby*1e9
let wake_vddp_ns = a_w_vddp*1e9
let wake_vddp50_ns = a_w_vddp50*1e9
let wake_good_ns = a_w_good*1e9
let wake_iso_ns = a_w_iso*1e9
let wake_ready_ns = a_w_rdy*1e9
let wake_vddp_v = a_w_vr
* wake order where ISO releases the wordlines
meas tran a_w1_hg find v(xa.hg) when v(AISO)=$&vh fall=1
meas tran a_w1_vp find v(AVDDP) when v(AISO)=$&vh fall=1
meas tran a_w1_st find v(ASTBY) when v(AISO)=$&vh fall=1
if (a_w1_hg > v10) | (a_w1_vp < v90) | (a_w1_st > v10)
  let oe = oe + 1
end
* ---- A: a read's supply current at 20 ns ---------------------------------------------------
meas tran a_rd_vmin min v(AVDDP) from=20n to=30n
meas tran a_rd_rmin min v(ARDY) from=19n to=30n
let read_vddp_min_v = a_rd_vmin
let read_ready_min_v = a_rd_rmin
meas tran a_w1_r90 when v(ARDY)=$&v90 rise=1
meas tran a_aw1_min min v(ARDY) from=$&a_w1_r90 to=40n
if a_aw1_min < v90
  let oe = oe + 1
end
* ---- A: entry at 40 ns ---------------------------------------------------------------------
meas tran a_e_iso trig v(ASQ) val=$&vh rise=1 targ v(AISO) val=$&vh rise=1 td=35n
meas tran a_e_stby trig v(ASQ) val=$&vh rise=1 targ v(ASTBY) val=$&vh rise=1 td=35n
meas tran a_e_hoff trig v(ASQ) val=$&vh rise=1 targ v(xa.hg) val=$&vh rise=1 td=35n
let entry_iso_ns = a_e_iso*1e9
let entry_stby_ns = a_e_stby*1e9
let entry_hoff_ns = a_e_hoff*1e9
meas tran a_t_iso90 when v(AISO)=$&v90 rise=1 td=35n
meas tran a_t_st10 when v(ASTBY)=$&v10 rise=1 td=35n
meas tran a_t_st90 when v(ASTBY)=$&v90 rise=1 td=35n
meas tran a_t_hg10 when v(xa.hg)=$&v10 rise=1 td=35n
let iso_to_stby_ns = (a_t_st10-a_t_iso90)*1e9
let stby_to_hoff_ns = (a_t_hg10-a_t_st90)*1e9
if (a_t_st10 < a_t_iso90) | (a_t_hg10 < a_t_st90)
  let oe = oe + 1
end
meas tran a_t_rd10 when v(ARDY)=$&v10 fall=1 td=35n
let a_rw0 = a_t_rd10 + 0.2n
meas tran a_s_rmax max v(ARDY) from=$&a_rw0 to=60n
if (a_t_rd10 > a_t_st10) | (a_s_rmax > v10)
  let oe = oe + 1
end
* ---- A: release 20 ns into the entry -------------------------------------------------------
meas tran a_r_rdy trig v(ASQ) val=$&vh fall=1 td=55n targ v(AISO) val=$&vh fall=1 td=55n
meas tran a_r_vp find v(AVDDP) at=60n
let iso_20_ns = a_r_rdy*1e9
let vddp_20_v = a_r_vp
meas tran a_w2_hg find v(xa.hg) when v(AISO)=$&vh fall=1 td=55n
meas tran a_w2_vp find v(AVDDP) when v(AISO)=$&vh fall=1 td=55n
meas tran a_w2_st find v(ASTBY) when v(AISO)=$&vh fall=1 td=55n
if (a_w2_hg > v10) | (a_w2_vp < v90) | (a_w2_st > v10)
  let oe = oe + 1
end
meas tran a_w2_r90 when v(ARDY)=$&v90 rise=1 td=55n
meas tran a_aw2_min min v(ARDY) from=$&a_w2_r90 to=115n
if a_aw2_min < v90
  let oe = oe + 1
end
* ---- B: entry at 40 ns, release at 80 ns ---------------------------------------------------
meas tran b_t_iso90 when v(BISO)=$&v90 rise=1
meas tran b_t_st10 when v(BSTBY)=$&v10 rise=1
meas tran b_t_st90 when v(BSTBY)=$&v90 rise=1
meas tran b_t_hg10 when v(xb.hg)=$&v10 rise=1
if (b_t_st10 < b_t_iso90) | (b_t_hg10 < b_t_st90)
  let oe = oe + 1
end
meas tran b_t_rd10 when v(BRDY)=$&v10 fall=1
let b_rw0 = b_t_rd10 + 0.2n
meas tran b_s_rmax max v(BRDY) from=$&b_rw0 to=80n
if (b_t_rd10 > b_t_st10) | (b_s_rmax > v10)
  let oe = oe + 1
end
meas tran b_r_rdy trig v(BSQ) val=$&vh fall=1 td=75n targ v(BISO) val=$&vh fall=1 td=75n
meas tran b_r_vp find v(BVDDP) at=80n
let iso_40_ns = b_r_rdy*1e9
let vddp_40_v = b_r_vp
meas tran b_w_hg find v(xb.hg) when v(BISO)=$&vh fall=1 td=75n
meas tran b_w_vp find v(BVDDP) when v(BISO)=$&vh fall=1 td=75n
meas tran b_w_st find v(BSTBY) when v(BISO)=$&vh fall=1 td=75n
if (b_w_hg > v10) | (b_w_vp < v90) | (b_w_st > v10)
  let oe = oe + 1
end
meas tran b_w_r90 when v(BRDY)=$&v90 rise=1 td=75n
meas tran b_aw_min min v(BRDY) from=$&b_w_r90 to=115n
meas tran b_aw0_min min v(BRDY) from=1n to=40n
if (b_aw_min < v90) | (b_aw0_min < v90)
  let oe = oe + 1
end
* ---- C: entry at 40 ns, release at 100 ns --------------------------------------------------
meas tran c_t_iso90 when v(CISO)=$&v90 rise=1
meas tran c_t_st10 when v(CSTBY)=$&v10 rise=1
meas tran c_t_st90 when v(CSTBY)=$&v90 rise=1
meas tran c_t_hg10 when v(xc.hg)=$&v10 rise=1
if (c_t_st10 < c_t_iso90) | (c_t_hg10 < c_t_st90)
  let oe = oe + 1
end
meas tran c_t_rd10 when v(CRDY)=$&v10 fall=1
let c_rw0 = c_t_rd10 + 0.2n
meas tran c_s_rmax max v(CRDY) from=$&c_rw0 to=100n
if (c_t_rd10 > c_t_st10) | (c_s_rmax > v10)
  let oe = oe + 1
end
meas tran c_r_rdy trig v(CSQ) val=$&vh fall=1 td=95n targ v(CISO) val=$&vh fall=1 td=95n
meas tran c_r_vp find v(CVDDP) at=100n
let iso_60_ns = c_r_rdy*1e9
let vddp_60_v = c_r_vp
meas tran c_w_hg find v(xc.hg) when v(CISO)=$&vh fall=1 td=95n
meas tran c_w_vp find v(CVDDP) when v(CISO)=$&vh fall=1 td=95n
meas tran c_w_st find v(CSTBY) when v(CISO)=$&vh fall=1 td=95n
if (c_w_hg > v10) | (c_w_vp < v90) | (c_w_st > v10)
  let oe = oe + 1
end
meas tran c_w_r90 when v(CRDY)=$&v90 rise=1 td=95n
meas tran c_aw_min min v(CRDY) from=$&c_w_r90 to=115n
meas tran c_aw0_min min v(CRDY) from=1n to=40n
if (c_aw_min < v90) | (c_aw0_min < v90)
  let oe = oe + 1
end
* a measure that did not run leaves its vector undefined: order_errors is then not printed (the
* run fails) instead of reading 0
let order_errors = oe + 0*(a_v0 + a_i0 + a_w_rdy + a_w1_vp + a_aw1_min + a_t_st10 + a_t_hg10
+ + a_s_rmax + a_r_rdy + a_w2_vp + a_aw2_min + b_t_hg10 + b_s_rmax + b_r_rdy + b_w_vp + b_aw_min
+ + b_aw0_min + c_t_hg10 + c_s_rmax + c_r_rdy + c_w_vp + c_aw_min + c_aw0_min)
echo "start_vddp_mv = $&start_vddp_mv"
echo "istby_na = $&istby_na"
echo "wake_hon_ns = $&wake_hon_ns"
echo "wake_stby_ns = $&wake_stby_ns"
echo "wake_vddp50_ns = $&wake_vddp50_ns"
echo "wake_vddp_ns = $&wake_vddp_ns"
echo "wake_good_ns = $&wake_good_ns"
echo "wake_iso_ns = $&wake_iso_ns"
echo "wake_ready_ns = $&wake_ready_ns"
echo "wake_vddp_v = $&wake_vddp_v"
echo "read_vddp_min_v = $&read_vddp_min_v"
echo "read_ready_min_v = $&read_ready_min_v"
echo "entry_iso_ns = $&entry_iso_ns"
echo "entry_stby_ns = $&entry_stby_ns"
echo "entry_hoff_ns = $&entry_hoff_ns"
echo "iso_to_stby_ns = $&iso_to_stby_ns"
echo "stby_to_hoff_ns = $&stby_to_hoff_ns"
echo "iso_20_ns = $&iso_20_ns"
echo "iso_40_ns = $&iso_40_ns"
echo "iso_60_ns = $&iso_60_ns"
echo "vddp_20_v = $&vddp_20_v"
echo "vddp_40_v = $&vddp_40_v"
echo "vddp_60_v = $&vddp_60_v"
echo "order_errors = $&order_errors"
.endc
.end
