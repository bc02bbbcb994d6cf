seqtr: the synthesized sequencer as transistors with the always-on input latches and stbyctl
* Measures the ordering margins (ns, 50% crossings) of build/seq/seq.spice (kit stdcells on VDDP from stbyctl's
* header) with inlat_s (SLEEP) and inlats (EN, WE, A0) on CLK driven through 100 ohm with 100 ps edges:
*  edge 1 (100 ns): release edge from power-up (VDDP = 0) carrying a WRITE: must not be performed (R9):
*    rel_wr_wlen_max_v / rel_wr_lift_max_v / rel_wr_wden_max_v stay near 0;
*  edge 2 (120 ns): write: LIFT after WLEN, LIFT falls before WLEN, WDEN off before precharge, precharge after WL;
*  edge 3 (140 ns): read with A0 changing: WLEN after PRE_N and after A0's latch output, QLE falls before WLEN;
*  edge 4 (160 ns): EN 1->0: the delayed clock rises after EN_Q has fallen (no window from the old EN_Q);
*  edge 5 (180 ns): SLEEP=1 entry; edge 6 (200 ns): release with a READ: WLEN after READY, QLE served.
* fail_checks counts the margins below 0 and the release-write outputs above 10% of VDD.
* Loads: PRE_N 40 fF (16 precharge gates), WLEN 30 fF (decoder), LIFT 10 fF, WDEN 40 fF, QLE 40 fF, DCAP 40 fF;
* VDDP: 2 pF + 20 kohm as in benches/stbyctl.sp; STBY/STBY_N 50 fF, ISO 150 fF.
.include $ROOT/build/seq/seq.spice
XSL SLP CLKI SQ VDD 0 inlat_s
XEN EN CLKI ENQ VDD 0 inlat
XWE WE CLKI WEQ VDD 0 inlat
XA0 A0 CLKI A0Q VDD 0 inlat
CQ1 A0Q 0 10f
XC SQ STBY STBY_N ISO READY RST_N VDDP VDD 0 stbyctl
CST STBY 0 50f
CSTN STBY_N 0 50f
CISO ISO 0 150f
CDP VDDP 0 2p
RDP VDDP 0 20k
XS CLKI RST_N ENQ WEQ READY PRE_N WLEN LIFT WDEN QLE DCAP VDDP 0 seq
CL1 PRE_N 0 40f
CL2 WLEN 0 30f
CL3 LIFT 0 10f
CL4 WDEN 0 40f
CL5 QLE 0 40f
CL6 DCAP 0 40f
VDD VDD 0 pwl(0 0 50n {vdd})
RCK CLK CLKI 100
VCK CLK 0 pulse(0 {vdd} 99.95n 0.1n 0.1n 9.9n 20n)
RSP SLPP SLP 100
VSP SLPP 0 pwl(0 0 175n 0 175.1n {vdd} 195n {vdd} 195.1n 0)
REN ENP EN 100
VEN ENP 0 pwl(0 {vdd} 155n {vdd} 155.1n 0 195n 0 195.1n {vdd})
RWE WEP WE 100
VWE WEP 0 pwl(0 {vdd} 135n {vdd} 135.1n 0)
RA0 A0P A0 100
VA0 A0P 0 pwl(0 0 135n 0 135.1n {vdd})
.option method=gear reltol=1e-4
.tran 10p 230n
.control
set num_threads=1
save v(CLKI) v(ENQ) v(WEQ) v(A0Q) v(READY) v(VDDP) v(PRE_N) v(WLEN) v(LIFT) v(WDEN) v(QLE) v(DCAP) v(xs.clk_d)
run
let vh = {vdd}/2
let v10 = {vdd}/10
* release edge with a write (edge 1, 100-120 ns)
meas tran rel_wr_wlen_max_v max v(WLEN) from=100n to=119n
meas tran rel_wr_lift_max_v max v(LIFT) from=100n to=119n
meas tran rel_wr_wden_max_v max v(WDEN) from=100n to=119n
meas tran rel_ready_s trig v(CLKI) val=$&vh rise=1 targ v(READY) val=$&vh rise=1
* write (edge 2)
meas tran w_pre_r when v(PRE_N)=$&vh rise=1 td=119n
meas tran w_wl_r when v(WLEN)=$&vh rise=1 td=119n
meas tran w_lift_r when v(LIFT)=$&vh rise=1 td=119n
meas tran w_lift_f when v(LIFT)=$&vh fall=1 td=119n
meas tran w_wl_f when v(WLEN)=$&vh fall=1 td=119n
meas tran w_wden_f when v(WDEN)=$&vh fall=1 td=119n
meas tran w_pre_f when v(PRE_N)=$&vh fall=1 td=119n
meas tran w_clk_r when v(CLKI)=$&vh rise=1 td=119n
* read (edge 3)
meas tran r_clk_r when v(CLKI)=$&vh rise=1 td=139n
meas tran r_a0_r when v(A0Q)=$&vh rise=1 td=139n
meas tran r_pre_r when v(PRE_N)=$&vh rise=1 td=139n
meas tran r_wl_r when v(WLEN)=$&vh rise=1 td=139n
meas tran r_qle_f when v(QLE)=$&vh fall=1 td=139n
meas tran r_wl_f when v(WLEN)=$&vh fall=1 td=139n
meas tran r_pre_f when v(PRE_N)=$&vh fall=1 td=139n
meas tran r_lift_max_v max v(LIFT) from=139n to=159n
meas tran r_wden_max_v max v(WDEN) from=139n to=159n
* EN 1->0 (edge 4)
meas tran e_enq_f when v(ENQ)=$&vh fall=1 td=159n
meas tran e_clkd_r when v(xs.clk_d)=$&vh rise=1 td=159n
meas tran e_wlen_max_v max v(WLEN) from=159n to=179n
* release with a read (edge 6)
meas tran rr_clk_r when v(CLKI)=$&vh rise=1 td=199n
meas tran rr_ready_r when v(READY)=$&vh rise=1 td=199n
meas tran rr_wl_r when v(WLEN)=$&vh rise=1 td=199n
meas tran rr_qle_f when v(QLE)=$&vh fall=1 td=199n
meas tran rr_wl_f when v(WLEN)=$&vh fall=1 td=199n
let m_wr_lift_after_wlen_ns = (w_lift_r - w_wl_r)*1e9
let m_wr_lift_before_wlfall_ns = (w_wl_f - w_lift_f)*1e9
let m_wr_wden_before_pre_ns = (w_pre_f - w_wden_f)*1e9
let m_wr_wl_before_pre_ns = (w_pre_f - w_wl_f)*1e9
let m_wr_pre_before_wl_ns = (w_wl_r - w_pre_r)*1e9
let wr_clk_wlen_ns = (w_wl_r - w_clk_r)*1e9
let m_rd_pre_before_wl_ns = (r_wl_r - r_pre_r)*1e9
let m_rd_addr_before_wl_ns = (r_wl_r - r_a0_r)*1e9
let m_rd_qle_before_wlfall_ns = (r_wl_f - r_qle_f)*1e9
let m_rd_wl_before_pre_ns = (r_pre_f - r_wl_f)*1e9
let rd_clk_wlen_ns = (r_wl_r - r_clk_r)*1e9
let m_en_before_clkd_ns = (e_clkd_r - e_enq_f)*1e9
let m_rel_ready_before_wl_ns = (rr_wl_r - rr_ready_r)*1e9
let m_rel_qle_before_wlfall_ns = (rr_wl_f - rr_qle_f)*1e9
let rel_clk_wlen_ns = (rr_wl_r - rr_clk_r)*1e9
let rel_ready_ns = rel_ready_s*1e9
let fail_checks = 0
foreach m m_wr_lift_after_wlen_ns m_wr_lift_before_wlfall_ns m_wr_wden_before_pre_ns m_wr_wl_before_pre_ns m_wr_pre_before_wl_ns m_rd_pre_before_wl_ns m_rd_addr_before_wl_ns m_rd_qle_before_wlfall_ns m_rd_wl_before_pre_ns m_en_before_clkd_ns m_rel_ready_before_wl_ns m_rel_qle_before_wlfall_ns
  let val = $m
  if val < 0
    let fail_checks = fail_checks + 1
  end
  echo "$m = $&val"
end
foreach m rel_wr_wlen_max_v rel_wr_lift_max_v rel_wr_wden_max_v r_lift_max_v r_wden_max_v e_wlen_max_v
  let val = $m
  if val > v10
    let fail_checks = fail_checks + 1
  end
  echo "$m = $&val"
end
echo "wr_clk_wlen_ns = $&wr_clk_wlen_ns"
echo "rd_clk_wlen_ns = $&rd_clk_wlen_ns"
echo "rel_clk_wlen_ns = $&rel_clk_wlen_ns"
echo "rel_ready_ns = $&rel_ready_ns"
echo "fail_checks = $&fail_checks"
wrdata seqtr.dat v(CLKI) v(READY) v(PRE_N) v(WLEN) v(LIFT) v(WDEN) v(QLE) v(ENQ) v(xs.clk_d) v(VDDP)
.endc
.end
