header gate: the VDD -> VDDP header's off-current, on-resistance, droop under a read, and the VDDP ramp
* The header as drawn in cells/stbyctl.sch (two stacked sg13_lv PMOS, 40 um in 8 fingers, L = 0.3 um,
* n-wells on VDD), three ways; and stbyctl itself for the ramp with its own driver and sense:
*  H1  off: gate at VDD, VDDP held at 0 (full Vds: VDDP collapsed in standby)
*        ioff_na      header current into VDDP, mean over 1-2 ns of a transient from the DC state
*        ioff_gate_na current out of the gate node (gate leakage of the off header)
*  H2  on: gate at 0, 1 mA drawn from VDDP
*        ron_ohm      (VDD - VDDP) / 1 mA
*  H3  read droop: gate at 0, VDDP domain stand-in (1 pF own + CDEC behind 50 ohm + 20 kohm), a read's
*      supply current: 1 pJ in 3 ns (at 10 ns), then 1 pJ in 1 ns (at 30 ns), 100 ps edges
*        droop3_mv, droop1_mv   settled VDDP minus its lowest value in each read, for CDEC = 3 pF
*        droop3_c1_mv, droop1_c1_mv, droop3_c8_mv, droop1_c8_mv   the same for CDEC = 1 pF and 8 pF
*  H4  the VDDP ramp: stbyctl from its settled standby state (SLEEPQ high, VDDP collapsed), release
*      at 2 ns, the domain stand-in with CDEC = 3 pF (1 and 8 pF in H4b, H4c)
*        ramp90_ns    SLEEPQ 50% to VDDP at 90% (and ramp90_c1_ns, ramp90_c8_ns)
*        ipk_ma       highest header current in the ramp (CDEC = 3 pF)
*        ready_ns     SLEEPQ 50% to READY 50% (ready_c1_ns, ready_c8_ns)
*      second pass: the 3 ns read starts at READY (the read issued on the release edge)
*        rampread_min_v  lowest VDDP in that read (CDEC = 3 pF; rampread_min_c1_v, rampread_min_c8_v)
.param iread3 = {1p/(vdd*3n)}
.param iread1 = {1p/(vdd*1n)}
VDD VDD 0 {vdd}
* H1: off
VG1 G1 0 {vdd}
VM1 VDD S1 0
XH1A M1 G1 S1 VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XH1B P1 G1 M1 VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
VP1 P1 0 0
* H2: on, 1 mA
VG2 G2 0 0
XH2A M2 G2 VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XH2B P2 G2 M2 VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
IL2 P2 0 1m
* H3: read droop, three decoupling sizes
VG3 G3 0 0
XH3A M3 G3 VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XH3B P3 G3 M3 VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
C3 P3 0 1p
R3D P3 D3 50
C3D D3 0 3p
R3 P3 0 20k
I3 P3 0 pwl(0 0 10n 0 10.1n {iread3} 13n {iread3} 13.1n 0 30n 0 30.1n {iread1} 31n {iread1} 31.1n 0)
XH3Aa M3a G3 VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XH3Ba P3a G3 M3a VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
C3a P3a 0 1p
R3Da P3a D3a 50
C3Da D3a 0 1p
R3a P3a 0 20k
I3a P3a 0 pwl(0 0 10n 0 10.1n {iread3} 13n {iread3} 13.1n 0 30n 0 30.1n {iread1} 31n {iread1} 31.1n 0)
XH3Ab M3b G3 VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XH3Bb P3b G3 M3b VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
C3b P3b 0 1p
R3Db P3b D3b 50
C3Db D3b 0 8p
R3b P3b 0 20k
I3b P3b 0 pwl(0 0 10n 0 10.1n {iread3} 13n {iread3} 13.1n 0 30n 0 30.1n {iread1} 31n {iread1} 31.1n 0)
* H4: the ramp through stbyctl (its own header driver and VDDP sense)
VS4 SQ4 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
VM4 VDD V4 0
X4 SQ4 ST4 STN4 ISO4 RDY4 RST4 P4 V4 0 stbyctl
C4ST ST4 0 50f
C4STN STN4 0 50f
C4ISO ISO4 0 150f
C4RDY RDY4 0 20f
C4RST RST4 0 20f
C4 P4 0 1p
R4D P4 D4 50
C4D D4 0 3p
R4 P4 0 20k
I4 P4 0 pulse(0 {iread3} 100n 100p 100p 2.9n 1)
X4a SQ4 ST4a STN4a ISO4a RDY4a RST4a P4a VDD 0 stbyctl
C4aST ST4a 0 50f
C4aSTN STN4a 0 50f
C4aISO ISO4a 0 150f
C4aRDY RDY4a 0 20f
C4aRST RST4a 0 20f
C4a P4a 0 1p
R4Da P4a D4a 50
C4Da D4a 0 1p
R4a P4a 0 20k
I4a P4a 0 pulse(0 {iread3} 100n 100p 100p 2.9n 1)
X4b SQ4 ST4b STN4b ISO4b RDY4b RST4b P4b VDD 0 stbyctl
C4bST ST4b 0 50f
C4bSTN STN4b 0 50f
C4bISO ISO4b 0 150f
C4bRDY RDY4b 0 20f
C4bRST RST4b 0 20f
C4b P4b 0 1p
R4Db P4b D4b 50
C4Db D4b 0 8p
R4b P4b 0 20k
I4b P4b 0 pulse(0 {iread3} 100n 100p 100p 2.9n 1)
* stbyctl's settled standby state (SLEEPQ high, header off, VDDP collapsed) as node sets: without them the
* operating point fails at ss and -40 C and ngspice's transient fallback leaves the header's mid-node at 1.2 V
.nodeset v(X4.VGB)={vdd} v(X4.HON)=0 v(X4.NR)=0 v(X4.STBYD)={vdd} v(X4.ISOD)={vdd} v(X4.SBN)=0
+ v(X4.E1)=0 v(X4.H1)={vdd} v(X4.H2)=0 v(X4.HG)={vdd} v(X4.ID1)=0 v(X4.XHD_m)={vdd}
+ v(ISO4)={vdd} v(ST4)={vdd} v(STN4)=0 v(RDY4)=0 v(RST4)=0
.nodeset v(X4a.VGB)={vdd} v(X4a.HON)=0 v(X4a.NR)=0 v(X4a.STBYD)={vdd} v(X4a.ISOD)={vdd} v(X4a.SBN)=0
+ v(X4a.E1)=0 v(X4a.H1)={vdd} v(X4a.H2)=0 v(X4a.HG)={vdd} v(X4a.ID1)=0 v(X4a.XHD_m)={vdd}
+ v(ISO4a)={vdd} v(ST4a)={vdd} v(STN4a)=0 v(RDY4a)=0 v(RST4a)=0
.nodeset v(X4b.VGB)={vdd} v(X4b.HON)=0 v(X4b.NR)=0 v(X4b.STBYD)={vdd} v(X4b.ISOD)={vdd} v(X4b.SBN)=0
+ v(X4b.E1)=0 v(X4b.H1)={vdd} v(X4b.H2)=0 v(X4b.HG)={vdd} v(X4b.ID1)=0 v(X4b.XHD_m)={vdd}
+ v(ISO4b)={vdd} v(ST4b)={vdd} v(STN4b)=0 v(RDY4b)=0 v(RST4b)=0
.nodeset v(P4)=0 v(D4)=0 v(P4a)=0 v(D4a)=0 v(P4b)=0 v(D4b)=0
.csparam vddc = {vdd}
.csparam ir3 = {iread3}
.control
save i(VM1) i(VG1) i(VP1) v(P2) v(P3) v(P3a) v(P3b) v(SQ4) v(P4) v(RDY4) v(P4a) v(RDY4a) v(P4b) v(RDY4b) i(VM4)
tran 5p 40n 0 50p
let vh = vddc/2
let v90 = 0.9*vddc
meas tran m_ioff avg i(VP1) from=1n to=2n
meas tran m_igate avg i(VG1) from=1n to=2n
meas tran m_p2 find v(P2) at=2n
let ioff_na = m_ioff*1e9
let ioff_gate_na = -m_igate*1e9
let ron_ohm = (vddc - m_p2)/1m
meas tran m_s3 find v(P3) at=9.9n
meas tran m_m3 min v(P3) from=10n to=20n
meas tran m_s1 find v(P3) at=29.9n
meas tran m_m1 min v(P3) from=30n to=40n
let droop3_mv = (m_s3 - m_m3)*1000
let droop1_mv = (m_s1 - m_m1)*1000
meas tran m_s3a find v(P3a) at=9.9n
meas tran m_m3a min v(P3a) from=10n to=20n
meas tran m_s1a find v(P3a) at=29.9n
meas tran m_m1a min v(P3a) from=30n to=40n
let droop3_c1_mv = (m_s3a - m_m3a)*1000
let droop1_c1_mv = (m_s1a - m_m1a)*1000
meas tran m_s3b find v(P3b) at=9.9n
meas tran m_m3b min v(P3b) from=10n to=20n
meas tran m_s1b find v(P3b) at=29.9n
meas tran m_m1b min v(P3b) from=30n to=40n
let droop3_c8_mv = (m_s3b - m_m3b)*1000
let droop1_c8_mv = (m_s1b - m_m1b)*1000
meas tran m_r90 trig v(SQ4) val=$&vh fall=1 targ v(P4) val=$&v90 rise=1
meas tran m_r90a trig v(SQ4) val=$&vh fall=1 targ v(P4a) val=$&v90 rise=1
meas tran m_r90b trig v(SQ4) val=$&vh fall=1 targ v(P4b) val=$&v90 rise=1
meas tran m_ipk max i(VM4) from=2n to=20n
meas tran m_rdy trig v(SQ4) val=$&vh fall=1 targ v(RDY4) val=$&vh rise=1
meas tran m_rdya trig v(SQ4) val=$&vh fall=1 targ v(RDY4a) val=$&vh rise=1
meas tran m_rdyb trig v(SQ4) val=$&vh fall=1 targ v(RDY4b) val=$&vh rise=1
meas tran m_trdy when v(RDY4)=$&vh rise=1
meas tran m_trdya when v(RDY4a)=$&vh rise=1
meas tran m_trdyb when v(RDY4b)=$&vh rise=1
let ramp90_ns = m_r90*1e9
let ramp90_c1_ns = m_r90a*1e9
let ramp90_c8_ns = m_r90b*1e9
let ipk_ma = m_ipk*1e3
let ready_ns = m_rdy*1e9
let ready_c1_ns = m_rdya*1e9
let ready_c8_ns = m_rdyb*1e9
echo "ioff_na = $&ioff_na"
echo "ioff_gate_na = $&ioff_gate_na"
echo "ron_ohm = $&ron_ohm"
echo "droop3_mv = $&droop3_mv"
echo "droop1_mv = $&droop1_mv"
echo "droop3_c1_mv = $&droop3_c1_mv"
echo "droop1_c1_mv = $&droop1_c1_mv"
echo "droop3_c8_mv = $&droop3_c8_mv"
echo "droop1_c8_mv = $&droop1_c8_mv"
echo "ramp90_ns = $&ramp90_ns"
echo "ramp90_c1_ns = $&ramp90_c1_ns"
echo "ramp90_c8_ns = $&ramp90_c8_ns"
echo "ipk_ma = $&ipk_ma"
echo "ready_ns = $&ready_ns"
echo "ready_c1_ns = $&ready_c1_ns"
echo "ready_c8_ns = $&ready_c8_ns"
* second pass: each H4 instance's read starts at its own READY
set d4 = $&m_trdy
set d4a = $&m_trdya
set d4b = $&m_trdyb
alter @I4[pulse] = [ 0 $&ir3 $d4 100p 100p 2.9n 1 ]
alter @I4a[pulse] = [ 0 $&ir3 $d4a 100p 100p 2.9n 1 ]
alter @I4b[pulse] = [ 0 $&ir3 $d4b 100p 100p 2.9n 1 ]
tran 5p 20n 0 50p
meas tran m_rr min v(P4) from=$d4 to=20n
meas tran m_rra min v(P4a) from=$d4a to=20n
meas tran m_rrb min v(P4b) from=$d4b to=20n
echo "rampread_min_v = $&m_rr"
echo "rampread_min_c1_v = $&m_rra"
echo "rampread_min_c8_v = $&m_rrb"
.endc
.end
