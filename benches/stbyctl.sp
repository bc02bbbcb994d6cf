stbyctl: power-up, entry order, release during entry, wake from a collapsed VDDP, standby current
* On stbyctl + the seven always-on input latches (inlat_s for SLEEP, inlat x6 for EN WE A[3:0]), one run:
*  0-100 ns  VDD 0 -> vdd, CLK low, SLEEP pin 0: must come up asleep (R8): pu_*_v at 190 ns, READY's
*            highest value during power-up (pu_ready_max_v), VDDP before the first edge (pu_vddp_v)
*  200 ns    release edge from the power-up sleep (VDDP collapsed): wake_pu_ns, CLK 50% to READY 50%
*  220 ns    entry edge: entry_iso_ns, entry_stby_ns, entry_hoff_ns (CLK 50% to ISO, STBY, header gate
*            50%) and the gaps iso_to_stby_ns, stby_to_hoff_ns (the order iso, STBY, header off: both > 0)
*  240 ns    release one cycle after the entry edge (start-up of the rows still running): short_stby_ns
*            (STBY falls: grounds back), wake_short_ns (READY), short_vddp_min_v
*  260 ns    entry edge, then CLK stopped low (R7); VDDP collapses through its load
*  560-660   istby_logic_na (stbyctl + 7 inlats from VDD, header excluded), istby_header_na (header
*            off-current into VDDP), sleep_vddp_v at 670 ns
*  680 ns    release edge from the collapsed VDDP: wake_ready_ns (the wake_time budget's "header and VDDP
*            to READY" line, at ss), wake_vddp_v (VDDP when READY rises), rows_to_ready_ns (STBY low to READY)
* Loads: VDDP: 4 pF (domain's own capacitance + the decoupling behind the header) and 20 kohm (about
*  60 uA awake, the domain's mean current at 50 MHz; pulls VDDP to 0 asleep as the domain's leakage does);
*  STBY, STBY_N 50 fF each (16 rows), ISO 150 fF (WL keepers, clamps, iso gates), READY, RST_N 20 fF,
*  inlat Q 10 fF. Pins driven through 100 ohm with 100 ps edges.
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
* header current meter
VPM VDDPX VDDP 0
CDP VDDP 0 4p
RDP VDDP 0 20k
VDD VDD 0 pwl(0 0 100n {vdd})
RCK CLK CLKI 100
VCK CLK 0 pwl(0 0 199.95n 0 200.05n {vdd} 209.95n {vdd} 210.05n 0
+ 219.95n 0 220.05n {vdd} 229.95n {vdd} 230.05n 0
+ 239.95n 0 240.05n {vdd} 249.95n {vdd} 250.05n 0
+ 259.95n 0 260.05n {vdd} 269.95n {vdd} 270.05n 0
+ 679.95n 0 680.05n {vdd} 689.95n {vdd} 690.05n 0)
RSP SLPP SLP 100
VSP SLPP 0 pwl(0 0 214.95n 0 215.05n {vdd} 234.95n {vdd} 235.05n 0 254.95n 0 255.05n {vdd}
+ 674.95n {vdd} 675.05n 0)
REN ENP EN 100
VEN ENP 0 pwl(0 0 245n 0 245.1n {vdd})
.csparam vh={vdd/2}
.tran 20p 720n
.control
save v(CLKI) v(SQ) v(ISO) v(STBY) v(READY) v(VDDP) v(xc.HG) i(VDD) i(VPM)
run
meas tran pu_sleepq_v find v(SQ) at=190n
meas tran pu_iso_v find v(ISO) at=190n
meas tran pu_stby_v find v(STBY) at=190n
meas tran pu_hg_v find v(xc.HG) at=190n
meas tran pu_ready_max_v max v(READY) from=0 to=199n
meas tran pu_vddp_v find v(VDDP) at=199n
meas tran wake_pu_s trig v(CLKI) val=$&vh rise=1 targ v(READY) val=$&vh rise=1
meas tran e_iso_s trig v(CLKI) val=$&vh rise=2 targ v(ISO) val=$&vh rise=1 td=215n
meas tran e_stby_s trig v(CLKI) val=$&vh rise=2 targ v(STBY) val=$&vh rise=1 td=215n
meas tran e_hoff_s trig v(CLKI) val=$&vh rise=2 targ v(xc.HG) val=$&vh rise=1 td=215n
meas tran short_stby_s trig v(CLKI) val=$&vh rise=3 targ v(STBY) val=$&vh fall=1 td=235n
meas tran wake_short_s trig v(CLKI) val=$&vh rise=3 targ v(READY) val=$&vh rise=1 td=235n
meas tran short_vddp_min_v min v(VDDP) from=220n to=260n
meas tran i_vdd avg i(VDD) from=560n to=660n
meas tran i_hdr avg i(VPM) from=560n to=660n
meas tran sleep_vddp_v find v(VDDP) at=670n
meas tran wake_s trig v(CLKI) val=$&vh rise=5 targ v(READY) val=$&vh rise=1 td=675n
meas tran wake_vddp_v find v(VDDP) when v(READY)=$&vh rise=1 td=675n
meas tran rows_s trig v(STBY) val=$&vh fall=1 td=675n targ v(READY) val=$&vh rise=1 td=675n
let wake_pu_ns = wake_pu_s*1e9
let entry_iso_ns = e_iso_s*1e9
let entry_stby_ns = e_stby_s*1e9
let entry_hoff_ns = e_hoff_s*1e9
let iso_to_stby_ns = (e_stby_s-e_iso_s)*1e9
let stby_to_hoff_ns = (e_hoff_s-e_stby_s)*1e9
let short_stby_ns = short_stby_s*1e9
let wake_short_ns = wake_short_s*1e9
let istby_header_na = i_hdr*1e9
let istby_logic_na = -i_vdd*1e9 - istby_header_na
let wake_ready_ns = wake_s*1e9
let rows_to_ready_ns = rows_s*1e9
echo "pu_sleepq_v = $&pu_sleepq_v"
echo "pu_iso_v = $&pu_iso_v"
echo "pu_stby_v = $&pu_stby_v"
echo "pu_hg_v = $&pu_hg_v"
echo "pu_ready_max_v = $&pu_ready_max_v"
echo "pu_vddp_v = $&pu_vddp_v"
echo "wake_pu_ns = $&wake_pu_ns"
echo "entry_iso_ns = $&entry_iso_ns"
echo "entry_stby_ns = $&entry_stby_ns"
echo "entry_hoff_ns = $&entry_hoff_ns"
echo "iso_to_stby_ns = $&iso_to_stby_ns"
echo "stby_to_hoff_ns = $&stby_to_hoff_ns"
echo "short_stby_ns = $&short_stby_ns"
echo "wake_short_ns = $&wake_short_ns"
echo "short_vddp_min_v = $&short_vddp_min_v"
echo "istby_logic_na = $&istby_logic_na"
echo "istby_header_na = $&istby_header_na"
echo "sleep_vddp_v = $&sleep_vddp_v"
echo "wake_ready_ns = $&wake_ready_ns"
echo "wake_vddp_v = $&wake_vddp_v"
echo "rows_to_ready_ns = $&rows_to_ready_ns"
.endc
.end
