stbyctl: power-up, entry, wake from a collapsed VDDP, release one cycle after entry, standby current
* Measures, on stbyctl + the seven always-on input latches (inlat_s for SLEEP, inlat x6 for EN WE A[3:0]):
*  power-up asleep (VDD 0 -> vdd in 200 ns, CLK low, SLEEP pin 0): pu_sleepq_v, pu_iso_v (R8);
*  wake_ready_ns: CLK rising (50%) to READY (50%) of a release edge, from VDDP = 0 (after power-up, and after a
*  1 us sleep: wake_long_ns) and one cycle after an entry edge (wake_short_ns, the release-during-entry case);
*  entry_iso_ns / entry_stby_ns / entry_hoff_ns: CLK rising to ISO, STBY, header gate (50%) at an entry edge;
*  istby_logic_na (stbyctl + 7 inlats, CLK low) and istby_header_na (header off-current into VDDP's load).
* Loads: VDDP: 2 pF decoupling + 20 kohm (about 60 uA awake, stands for the domain; pulls VDDP to 0 asleep);
*  STBY, STBY_N 50 fF each (16 rows), ISO 150 fF (WL keepers, clamps, iso gates), READY, RST_N 20 fF, inlat Q 10 fF.
XSL SLP CLKI SQ VDD 0 inlat_s
XEN EN CLKI ENQ VDD 0 inlat
XWE EN CLKI WEQ VDD 0 inlat
XA0 EN CLKI A0Q VDD 0 inlat
XA1 EN CLKI A1Q VDD 0 inlat
XA2 EN CLKI A2Q VDD 0 inlat
XA3 EN CLKI A3Q VDD 0 inlat
CQ0 ENQ 0 10f
CQ1 WEQ 0 10f
CQ2 A0Q 0 10f
CQ3 A1Q 0 10f
CQ4 A2Q 0 10f
CQ5 A3Q 0 10f
CQ6 SQ 0 5f
XC SQ STBY STBY_N ISO READY RST_N VDDPX VDD 0 stbyctl
CST STBY 0 50f
CSTN STBY_N 0 50f
CISO ISO 0 150f
CRDY READY 0 20f
CRST RST_N 0 20f
VPM VDDPX VDDP 0
CDP VDDP 0 2p
RDP VDDP 0 20k
VDD VDD 0 pwl(0 0 200n {vdd})
* pins: driven through 100 ohm with 100 ps edges
RCK CLK CLKI 100
VCK CLK 0 pwl(0 0 319.95n 0 320.05n {vdd} 329.95n {vdd} 330.05n 0
+ 339.95n 0 340.05n {vdd} 349.95n {vdd} 350.05n 0
+ 359.95n 0 360.05n {vdd} 369.95n {vdd} 370.05n 0
+ 379.95n 0 380.05n {vdd} 389.95n {vdd} 390.05n 0
+ 399.95n 0 400.05n {vdd} 409.95n {vdd} 410.05n 0
+ 1519.95n 0 1520.05n {vdd} 1529.95n {vdd} 1530.05n 0
+ 1539.95n 0 1540.05n {vdd} 1549.95n {vdd} 1550.05n 0)
RSP SLPP SLP 100
VSP SLPP 0 pwl(0 0 334.95n 0 335.05n {vdd} 354.95n {vdd} 355.05n 0 394.95n 0 395.05n {vdd}
+ 1514.95n {vdd} 1515.05n 0)
REN ENP EN 100
VEN ENP 0 pwl(0 0 370n 0 370.1n {vdd})
.option method=gear reltol=1e-4
.tran 20p 1580n
.control
set num_threads=1
save v(CLKI) v(ENQ) v(SQ) v(ISO) v(STBY) v(STBY_N) v(READY) v(RST_N) v(VDDP) v(xc.HG) v(VDD) i(VDD) i(VPM)
run
let vh = {vdd}/2
meas tran pu_sleepq_v find v(SQ) at=300n
meas tran pu_iso_v find v(ISO) at=300n
meas tran pu_stby_v find v(STBY) at=300n
meas tran pu_vddp_v find v(VDDP) at=300n
meas tran wake_ready_s trig v(CLKI) val=$&vh rise=1 targ v(READY) val=$&vh rise=1
meas tran wake_vddp_v find v(VDDP) when v(READY)=vh rise=1
meas tran wake_stby_s trig v(CLKI) val=$&vh rise=1 targ v(STBY) val=$&vh fall=1
meas tran wake_hon_s trig v(CLKI) val=$&vh rise=1 targ v(xc.HG) val=$&vh fall=1
meas tran entry_iso_s trig v(CLKI) val=$&vh rise=2 targ v(ISO) val=$&vh rise=1 td=330n
meas tran entry_stby_s trig v(CLKI) val=$&vh rise=2 targ v(STBY) val=$&vh rise=1 td=330n
meas tran entry_hoff_s trig v(CLKI) val=$&vh rise=2 targ v(xc.HG) val=$&vh rise=1 td=330n
meas tran wake_short_s trig v(CLKI) val=$&vh rise=3 targ v(READY) val=$&vh rise=1 td=350n
meas tran short_vddp_min_v min v(VDDP) from=340n to=380n
meas tran long_entry_iso_s trig v(CLKI) val=$&vh rise=5 targ v(ISO) val=$&vh rise=1 td=395n
meas tran sleep_vddp_v find v(VDDP) at=1515n
meas tran wake_long_s trig v(CLKI) val=$&vh rise=6 targ v(READY) val=$&vh rise=1 td=1500n
meas tran long_vddp_v find v(VDDP) when v(READY)=vh rise=1 td=1500n
meas tran long_stbyd_s trig v(STBY) val=$&vh fall=1 td=1500n targ v(READY) val=$&vh rise=1 td=1500n
meas tran clkq_en_s trig v(CLKI) val=$&vh rise=4 targ v(ENQ) val=$&vh rise=1
meas tran clkq_sleep_s trig v(CLKI) val=$&vh rise=2 targ v(SQ) val=$&vh rise=1 td=330n
meas tran i_vdd avg i(VDD) from=1300n to=1500n
meas tran i_hdr avg i(VPM) from=1300n to=1500n
let wake_ready_ns = wake_ready_s*1e9
let wake_short_ns = wake_short_s*1e9
let wake_long_ns = wake_long_s*1e9
let wake_stby_ns = wake_stby_s*1e9
let wake_hon_ns = wake_hon_s*1e9
let entry_iso_ns = entry_iso_s*1e9
let entry_stby_ns = entry_stby_s*1e9
let entry_hoff_ns = entry_hoff_s*1e9
let long_entry_iso_ns = long_entry_iso_s*1e9
let rows_to_ready_ns = long_stbyd_s*1e9
let clkq_en_ns = clkq_en_s*1e9
let clkq_sleep_ns = clkq_sleep_s*1e9
echo "clkq_en_ns = $&clkq_en_ns"
echo "clkq_sleep_ns = $&clkq_sleep_ns"
let istby_total_na = -i_vdd*1e9
let istby_header_na = i_hdr*1e9
let istby_logic_na = istby_total_na - istby_header_na
echo "pu_sleepq_v = $&pu_sleepq_v"
echo "pu_iso_v = $&pu_iso_v"
echo "pu_stby_v = $&pu_stby_v"
echo "pu_vddp_v = $&pu_vddp_v"
echo "wake_ready_ns = $&wake_ready_ns"
echo "wake_vddp_v = $&wake_vddp_v"
echo "wake_stby_ns = $&wake_stby_ns"
echo "wake_hon_ns = $&wake_hon_ns"
echo "entry_iso_ns = $&entry_iso_ns"
echo "entry_stby_ns = $&entry_stby_ns"
echo "entry_hoff_ns = $&entry_hoff_ns"
echo "wake_short_ns = $&wake_short_ns"
echo "short_vddp_min_v = $&short_vddp_min_v"
echo "long_entry_iso_ns = $&long_entry_iso_ns"
echo "sleep_vddp_v = $&sleep_vddp_v"
echo "wake_long_ns = $&wake_long_ns"
echo "long_vddp_v = $&long_vddp_v"
echo "rows_to_ready_ns = $&rows_to_ready_ns"
echo "istby_total_na = $&istby_total_na"
echo "istby_header_na = $&istby_header_na"
echo "istby_logic_na = $&istby_logic_na"
wrdata stbyctl.dat v(CLKI) v(SQ) v(ISO) v(STBY) v(READY) v(VDDP) v(xc.HG)
.endc
.end
