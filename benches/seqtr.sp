seqtr: the synthesized sequencer as transistors with the always-on input latches and stbyctl
.include $ROOT/build/seq/seq.spice
XSL SLP CLKI SQ VDD 0 inlat_s
XEN EN CLKI STBY ENQ VDD 0 inlat
XWE WE CLKI STBY WEQ VDD 0 inlat
XA0 A0 CLKI STBY A0Q VDD 0 inlat
XCQ1 A0Q 0 cparasitic C=10f
XC SQ STBY STBY_N ISO READY RST_N VDDP VDD 0 stbyctl
XCST STBY 0 cparasitic C=50f
XCSTN STBY_N 0 cparasitic C=50f
XCISO ISO 0 cparasitic C=150f
XCDP VDDP 0 cparasitic C=2p
XCLR VDDP STBY 0 vddpclr
XCG CLKI SQ CLKG VDD 0 clkgate
XS CLKG RST_N ENQ WEQ READY PRE_N WLEN LIFT WDEN QLE DCAP VDDP 0 seq
XCL1 PRE_N 0 cparasitic C=40f
XCL2 WLEN 0 cparasitic C=30f
XCL3 LIFT 0 cparasitic C=10f
XCL4 WDEN 0 cparasitic C=40f
XCL5 QLE 0 cparasitic C=40f
XCL6 DCAP 0 cparasitic C=40f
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
