standby_powerup: the SLEEP latch and stbyctl power up asleep from a zero supply
* FAST RAMP (10 ns) AND SLOW RAMP (1 us)
VDDF VDDF 0 pwl(0 0 10n {vdd})
VDDS VDDS 0 pwl(0 0 1u {vdd})
* D low through the pad's 200 ohm, so an open latch would wake the macro
RDL DL 0 200
* CLK low: the master is open and the slave holds its power-up state
RCLF CLF 0 200
XLF1 DL CLF QF1 VDDF 0 inlat_s
XSF1 QF1 STBYF1 STBYNF1 ISOF1 RDYF1 RSTF1 VDDPF1 VDDF 0 stbyctl
* CLK high: the slave is open and Q follows the master's power-up state
RCHF CHF VDDF 200
XLF2 DL CHF QF2 VDDF 0 inlat_s
XSF2 QF2 STBYF2 STBYNF2 ISOF2 RDYF2 RSTF2 VDDPF2 VDDF 0 stbyctl
RCLS CLS 0 200
XLS1 DL CLS QS1 VDDS 0 inlat_s
XSS1 QS1 STBYS1 STBYNS1 ISOS1 RDYS1 RSTS1 VDDPS1 VDDS 0 stbyctl
RCHS CHS VDDS 200
XLS2 DL CHS QS2 VDDS 0 inlat_s
XSS2 QS2 STBYS2 STBYNS2 ISOS2 RDYS2 RSTS2 VDDPS2 VDDS 0 stbyctl
* loads as in the macro: row and footer gates on STBY_N, isolation gates on ISO
XCQF1 QF1 0 cparasitic C=10f
XCQF2 QF2 0 cparasitic C=10f
XCQS1 QS1 0 cparasitic C=10f
XCQS2 QS2 0 cparasitic C=10f
XMNF1 0 STBYNF1 0 0 sg13_lv_nmos w=752u l=0.13u ng=94 m=1 as=255.7p ad=255.7p ps=1568u pd=1568u
XCNF1 STBYNF1 0 cparasitic C=0.49p
XMNF2 0 STBYNF2 0 0 sg13_lv_nmos w=752u l=0.13u ng=94 m=1 as=255.7p ad=255.7p ps=1568u pd=1568u
XCNF2 STBYNF2 0 cparasitic C=0.49p
XMNS1 0 STBYNS1 0 0 sg13_lv_nmos w=752u l=0.13u ng=94 m=1 as=255.7p ad=255.7p ps=1568u pd=1568u
XCNS1 STBYNS1 0 cparasitic C=0.49p
XMNS2 0 STBYNS2 0 0 sg13_lv_nmos w=752u l=0.13u ng=94 m=1 as=255.7p ad=255.7p ps=1568u pd=1568u
XCNS2 STBYNS2 0 cparasitic C=0.49p
XCIF1 ISOF1 0 cparasitic C=0.35p
XCIF2 ISOF2 0 cparasitic C=0.35p
XCIS1 ISOS1 0 cparasitic C=0.35p
XCIS2 ISOS2 0 cparasitic C=0.35p
XRPF1 VDDPF1 0 0 rppd w=0.5e-6 l=36e-6
XRPF2 VDDPF2 0 0 rppd w=0.5e-6 l=36e-6
XRPS1 VDDPS1 0 0 rppd w=0.5e-6 l=36e-6
XRPS2 VDDPS2 0 0 rppd w=0.5e-6 l=36e-6
.csparam vddc = {vdd}
.tran 1n 1.1u uic
.control
save v(QF1) v(QF2) v(QS1) v(QS2) v(ISOF1) v(ISOF2) v(ISOS1) v(ISOS2) v(RDYF1) v(RDYF2) v(RDYS1)
+ v(RDYS2) v(STBYF1) v(STBYF2) v(STBYS1) v(STBYS2) v(VDDPF1) v(VDDPF2) v(VDDPS1) v(VDDPS2)
run
let hi = 0.9*vddc
let lo = 0.1*vddc
let errors = 0
* READY counts from 10 ns after the ramp: during a fast ramp it can follow VDD while ISO's load
* charges, with the sequencer's clock gated by SLEEPQ
foreach k F1 F2
  meas tran rdy_$k max v(RDY$k) from=20n to=1.1u
  meas tran ramp_$k max v(RDY$k) from=0 to=20n
end
foreach k S1 S2
  meas tran rdy_$k max v(RDY$k) from=1.01u to=1.1u
  meas tran ramp_$k max v(RDY$k) from=0 to=1.01u
end
foreach k F1 F2 S1 S2
  meas tran q_$k find v(Q$k) at=1.09u
  meas tran iso_$k find v(ISO$k) at=1.09u
  meas tran st_$k find v(STBY$k) at=1.09u
  meas tran vp_$k find v(VDDP$k) at=1.09u
end
foreach k F1 F2 S1 S2
  let q = q_$k
  let iso = iso_$k
  let st = st_$k
  let rdy = rdy_$k
  if (q < hi) | (iso < hi) | (st < hi) | (rdy > lo)
    let errors = errors + 1
  end
end
let sleepq_min = vddc
let ready_max = 0
let vddp_max = 0
let ramp_max = 0
foreach k F1 F2 S1 S2
  if q_$k < sleepq_min
    let sleepq_min = q_$k
  end
  if rdy_$k > ready_max
    let ready_max = rdy_$k
  end
  if ramp_$k > ramp_max
    let ramp_max = ramp_$k
  end
  if vp_$k > vddp_max
    let vddp_max = vp_$k
  end
end
let sleepq_min_mv = 1000*sleepq_min
let ready_max_mv = 1000*ready_max
let vddp_max_mv = 1000*vddp_max
let ready_ramp_mv = 1000*ramp_max
let powerup_errors = errors + 0*(q_F1 + q_F2 + q_S1 + q_S2 + rdy_F1 + rdy_F2 + rdy_S1 + rdy_S2)
echo "sleepq_min_mv = $&sleepq_min_mv"
echo "ready_max_mv = $&ready_max_mv"
echo "vddp_max_mv = $&vddp_max_mv"
echo "ready_ramp_mv = $&ready_ramp_mv"
echo "powerup_errors = $&powerup_errors"
.endc
.end
