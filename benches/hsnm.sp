hsnm: standby hold static noise margin of a bitcell at its row's settled clamp level and start-up peak
* Measures, on one row (spice/row.sp: sixteen bitcells and rowctl, with its wire loads):
*   vs_settled_mv    settled VS (= VSB, joined in standby): the row's own leakage balance, from DC
*                    with STBY = 1, VDDP = 0, WL = 0, BL at VDD and node sets for the word (VS
*                    swept from a bench source, zero-current point, then that point solved again)
*   vs_peak_mv       highest VS in a short entry transient (start-up pull-up, then off on its sensed level)
*   vsb_settled_mv   settled VSB (the join keeps it at VS)
*   snm_settled_mv   (post) Seevinck SNM of cell 0's hold butterfly with VS held at vs_settled_mv
*   snm_peak_mv      (post) the same with VS held at vs_peak_mv
*   snm_mv           (post) the worse of the two (row hold_snm)
* Hold condition: WL low, LIFT low, STBY high, STBY_N low, VDDP off; every BL held at VDD (precharge
* on in standby) through 10 ohm. Stored word 0011 0101 1100 1010 (bits 15..0, the entry bench's):
* both cell states leak into VS and VSB.
* Entry transient (as stbyctl makes it, and as benches/entry.sp): from the awake idle state, STBY
* rises at 10 ns through 1 kohm into 50 fF (sixteen rows' gates), the header turns off and VDDP
* falls from 11 ns to 0 in 10 ns (the start-up runs from VDDP: a fast decay is its worst case);
* 300 ns, peak taken after STBY rises.
* Butterflies: VS is held at the measured level from a bench source through 1 mohm, then cell 0's
* loop is broken by forcing one storage node at a time through 1 mohm (the other resistor opened to
* 1 Tohm with alter, one run, so every curve has the same mismatch draw):
*   curve 1: A forced 0..VDD, B = INV2(A) (P12/N12, source VSB)
*   curve 2: B forced 0..VDD, A = INV1(B) (P11/N11, source VS; N13 off)
* written as butterfly_settled.dat and butterfly_peak.dat for benches/snm.py.
.include $ROOT/spice/row.sp
VDD VDD 0 {vdd}
VBL BLS 0 {vdd}
RB0 BLS BL0 10
RB1 BLS BL1 10
RB2 BLS BL2 10
RB3 BLS BL3 10
RB4 BLS BL4 10
RB5 BLS BL5 10
RB6 BLS BL6 10
RB7 BLS BL7 10
RB8 BLS BL8 10
RB9 BLS BL9 10
RB10 BLS BL10 10
RB11 BLS BL11 10
RB12 BLS BL12 10
RB13 BLS BL13 10
RB14 BLS BL14 10
RB15 BLS BL15 10
* DC values: settled standby (used by op and dc); PWL: the entry transient from the awake idle state
VDDPS VDDPS 0 dc 0 pwl(0 {vdd} 11n {vdd} 21n 0)
RHDR VDDPS VDDP 50
CVDDP VDDP 0 1p
VST STBYS 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
RST STBYS STBY 1k
CST STBY 0 50f
VSTN STBYNS 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RSTN STBYNS STBY_N 1k
CSTN STBY_N 0 50f
* WL held low by its driver's keeper, LIFT low (sequencer in reset), VLIFT (liftgen off) to ground
RWL WL 0 1k
RLF LIFT 0 1k
RVL VLIFT 0 1k
XR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL LIFT VLIFT STBY STBY_N VDDP VDD 0 row
* bench sources for the butterflies, each through a resistor switched by alter (open: 1 Tohm)
VFS FS 0 0
RFS FS xr.vs 1e12
VFA FA 0 0
RFA FA xr.xc0.a 1e12
VFB FB 0 0
RFB FB xr.xc0.b 1e12
* stored word (bit k = node A of cell k): bits 0..15 = 0 1 0 1 0 0 1 1 1 0 1 0 1 1 0 0
.nodeset v(xr.xc0.a)=0 v(xr.xc0.b)={vdd} v(xr.xc1.a)={vdd} v(xr.xc1.b)=0
+ v(xr.xc2.a)=0 v(xr.xc2.b)={vdd} v(xr.xc3.a)={vdd} v(xr.xc3.b)=0
+ v(xr.xc4.a)=0 v(xr.xc4.b)={vdd} v(xr.xc5.a)=0 v(xr.xc5.b)={vdd}
+ v(xr.xc6.a)={vdd} v(xr.xc6.b)=0 v(xr.xc7.a)={vdd} v(xr.xc7.b)=0
+ v(xr.xc8.a)={vdd} v(xr.xc8.b)=0 v(xr.xc9.a)=0 v(xr.xc9.b)={vdd}
+ v(xr.xc10.a)={vdd} v(xr.xc10.b)=0 v(xr.xc11.a)=0 v(xr.xc11.b)={vdd}
+ v(xr.xc12.a)={vdd} v(xr.xc12.b)=0 v(xr.xc13.a)={vdd} v(xr.xc13.b)=0
+ v(xr.xc14.a)=0 v(xr.xc14.b)={vdd} v(xr.xc15.a)=0 v(xr.xc15.b)={vdd}
.csparam vddc = {vdd}
.control
let vdd_v = vddc
set vddv = $&vdd_v
* 1: settled standby. The free .op can fall into a collapsed solution (every cell at a mid level,
* VS high) at slow and cold, where the balance is femtoamperes; so VS is swept from a bench source
* with the word held by continuation from the node sets, and the settled level is where the
* source's current is zero with its slope restoring (leakage into VS equals leakage out)
alter RFS = 1m
dc VFS 0 $vddv 5m
let ifs = i(vfs)
if ifs[0] lt 0
  echo "hsnm: VS draws current from the bench even at 0 V: no clamp balance"
  quit 1
end
meas dc vs_set_v when ifs=0 fall=1
set vsset = $&vs_set_v
* the settled point itself, forced with the word's node sets: the word must still be held
alter VFS dc = $vsset
op
let bad = 0
if v(xr.xc0.a) gt 0.5*vdd_v
  let bad = bad + 1
end
if v(xr.xc1.a) lt 0.5*vdd_v
  let bad = bad + 1
end
if v(xr.xc15.a) gt 0.5*vdd_v
  let bad = bad + 1
end
if v(xr.xc13.a) lt 0.5*vdd_v
  let bad = bad + 1
end
if bad gt 0
  echo "hsnm: the word is lost at the settled standby level"
  quit 1
end
let vs_settled_mv = 1000*v(xr.vs)
let vsb_settled_mv = 1000*v(xr.vsb)
echo "vs_settled_mv = $&vs_settled_mv"
echo "vsb_settled_mv = $&vsb_settled_mv"
* 2: entry transient from the awake state (PWL values at t = 0), VS free: start-up peak
alter RFS = 1e12
tran 20p 300n
meas tran vs_pk_v max v(xr.vs) from=10n to=300n
let vs_peak_mv = 1000*vs_pk_v
set vspk = $&vs_pk_v
echo "vs_peak_mv = $&vs_peak_mv"
* 3: butterfly with VS held at the settled level (plots dc2, dc3)
alter VFS dc = $vsset
alter RFS = 1m
alter RFA = 1m
dc VFA 0 $vddv 2m
alter RFA = 1e12
alter RFB = 1m
dc VFB 0 $vddv 2m
wrdata butterfly_settled.dat dc2.v(xr.xc0.b) dc3.v(xr.xc0.a)
* 4: butterfly with VS held at the start-up peak (plots dc4, dc5)
alter VFS dc = $vspk
alter RFB = 1e12
alter RFA = 1m
dc VFA 0 $vddv 2m
alter RFA = 1e12
alter RFB = 1m
dc VFB 0 $vddv 2m
wrdata butterfly_peak.dat dc4.v(xr.xc0.b) dc5.v(xr.xc0.a)
.endc
.end
