header gate: the VDD -> VDDP header's off-current, on-resistance, droop under a read, and the VDDP ramp
VDD VDD 0 {vdd}

* H1 OFF, VDDP held at 0
VG1 G1 0 {vdd}
VM1 VDD S1 0
XH1A M1 G1 S1 VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XH1B P1 G1 M1 VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=85.44u pd=85.44u
VP1 P1 0 0

* H2 ON, 1 mA drawn
VG2 G2 0 0
XH2A M2 G2 VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XH2B P2 G2 M2 VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=85.44u pd=85.44u
IL2 P2 0 1m

* H3 READ DROOP with 3, 1 and 8 pF of MIM decoupling
* A read is about 0.3 mA for 3 ns (at 10 ns), then a rise of the same switch for 1 ns (at 30 ns).
VG3 G3 0 0
VRG3 RGS3 0 pwl(0 0 10n 0 10.1n {vdd} 13n {vdd} 13.1n 0 30n 0 30.1n {vdd} 31n {vdd} 31.1n 0)
RRG3 RGS3 RG3 100
XH3A M3 G3 VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XH3B P3 G3 M3 VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XC3 P3 0 cparasitic C=1p
XC3D P3 0 cap_cmim w=45e-6 l=45e-6 m=1
XR3 P3 0 0 rppd w=0.5e-6 l=36e-6
XRL3 P3 L3 0 rppd w=0.5e-6 l=7e-6
XML3 L3 RG3 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XH3Aa M3a G3 VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XH3Ba P3a G3 M3a VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XC3a P3a 0 cparasitic C=1p
XC3Da P3a 0 cap_cmim w=26e-6 l=26e-6 m=1
XR3a P3a 0 0 rppd w=0.5e-6 l=36e-6
XRL3a P3a L3a 0 rppd w=0.5e-6 l=7e-6
XML3a L3a RG3 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XH3Ab M3b G3 VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XH3Bb P3b G3 M3b VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XC3b P3b 0 cparasitic C=1p
XC3Db P3b 0 cap_cmim w=73e-6 l=73e-6 m=1
XR3b P3b 0 0 rppd w=0.5e-6 l=36e-6
XRL3b P3b L3b 0 rppd w=0.5e-6 l=7e-6
XML3b L3b RG3 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u

* H4 THE VDDP RAMP through stbyctl, with its own 3 pF, the domain's devices and wires, and a read
VS4 SQ4 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
VM4 VDD V4 0
X4 SQ4 ST4 STN4 ISO4 RDY4 RST4 P4 V4 0 stbyctl
XC4ST ST4 0 cparasitic C=30f
XC4STN STN4 0 cparasitic C=0.9p
C4ISO ISO4 0 150f
C4RDY RDY4 0 20f
C4RST RST4 0 20f
XC4 P4 0 cparasitic C=1p
XR4 P4 0 0 rppd w=0.5e-6 l=36e-6
XRL4 P4 L4 0 rppd w=0.5e-6 l=7e-6
XML4 L4 RG4 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u
VRG4 RGS4 0 pulse(0 {vdd} 100n 100p 100p 2.9n 1)
RRG4 RGS4 RG4 100
* stbyctl asleep: without these node sets the operating point fails at ss, -40 C
.nodeset v(X4.VGB)={vdd} v(X4.HON)=0 v(X4.NR)=0 v(X4.STBYD)={vdd} v(X4.ISOD)={vdd} v(X4.SBN)=0
+ v(X4.E1)=0 v(X4.H1)={vdd} v(X4.H2)=0 v(X4.HG)={vdd} v(X4.ID1)=0 v(X4.XHD_m)={vdd}
+ v(ISO4)={vdd} v(ST4)={vdd} v(STN4)=0 v(RDY4)=0 v(RST4)=0 v(P4)=0
.csparam vddc = {vdd}
.control
save i(VM1) i(VG1) i(VP1) v(P2) v(P3) v(P3a) v(P3b) v(SQ4) v(P4) v(RDY4) i(VM4)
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
meas tran m_ipk max i(VM4) from=2n to=20n
meas tran m_rdy trig v(SQ4) val=$&vh fall=1 targ v(RDY4) val=$&vh rise=1
meas tran m_trdy when v(RDY4)=$&vh rise=1
let ramp90_ns = m_r90*1e9
let ipk_ma = m_ipk*1e3
let ready_ns = m_rdy*1e9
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
echo "ipk_ma = $&ipk_ma"
echo "ready_ns = $&ready_ns"
* second pass: the read starts at READY
set d4 = $&m_trdy
alter @VRG4[pulse] = [ 0 $&vddc $d4 100p 100p 2.9n 1 ]
tran 5p 20n 0 50p
meas tran m_rr min v(P4) from=$d4 to=20n
echo "rampread_min_v = $&m_rr"
.endc
.end
