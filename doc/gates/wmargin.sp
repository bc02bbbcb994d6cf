wmargin gate: static write margins of the lifted-source write (R1), one cell draw per run
* Three bitcells, each with its own mismatch draw (signoff's samples draw them again each run); the
* loop of each is broken by holding one storage node with a source at that node:
*   X1  INV2's trip V_T2: A swept 0 -> VDD, V_T2 where B = A (VSB at ground, as in a write)
*   X2  write of a 1 over a stored 0: B held at VDD (the stored 0 before INV2 moves), VS at VLIFT,
*       WL at VDD, BL driven to 1 by a write driver (wdrv); A swept by a source: the current N11 and
*       N13 push into A. In DC they take A to VLIFT at last (subthreshold); what a write has is the
*       level where that current has fallen to 1 uA (A's 2 fF moves 0.1 V in 0.2 ns): A_lift
*   X3  a written 0 while its row is lifted: B held at VDD, VS at VLIFT, WL at VDD, BL driven to 0 by
*       a write driver: A0 is the N11 / N13 + driver divider from VLIFT
* VLIFT: liftgen passes VDDP (here VDD) to the row; write1 prints how far fifteen written-0 currents
* pull it down (vs_lift_mv). Bulk and cell VDD at VDD; VSB at ground (the lifted row's INV2 source).
* Figures (mV):
*   vt2_mv      INV2 trip
*   alift_mv    A_lift: A of a stored 0 with the row lifted and BL at 1 where the lift's current
*               into A falls to 1 uA
*   alift_dc_mv the DC end point of the same (no time limit)
*   a0_mv       A of a written 0 with the row lifted
*   vlift_m_mv  VLIFT - V_T2 (the lifted source against INV2's trip)
*   m1_mv       A_lift - V_T2 (what flips the cell in a write of 1: A follows VS only through N11
*               and N13, both NMOS sources, so A stalls near VDD - Vtn with body effect)
*   m0_mv       V_T2 - A0 (a written 0 stays: A0 below INV2's trip)
*   bl0_mv      the written 0's bitline as the write driver holds it under that current
VDD VDD 0 {vdd}
VWL WL 0 {vdd}
VLIFT VLIFT 0 {vdd}
VGND0 G0 0 0
VHI HI 0 {vdd}
VLO LO 0 0
* X1: INV2 trip, WL off, VS and VSB grounded
X1 BL1 G0 G0 G0 VDD 0 bitcell
VBL1 BL1 0 {vdd}
VA1 x1.a 0 0
* X2: write of a 1 into a stored 0, row lifted
X2 BL2 WL VLIFT G0 VDD 0 bitcell
VB2 x2.b 0 {vdd}
VA2 x2.a 0 0
XW2 BL2 HI LO WL LO VDD VDD 0 wdrv
* X3: a written 0, row lifted
X3 BL3 WL VLIFT G0 VDD 0 bitcell
VB3 x3.b 0 {vdd}
XW3 BL3 LO LO WL LO VDD VDD 0 wdrv
.csparam vddc = {vdd}
.control
op
let xa0 = v(x3.a)
let xbl0 = v(bl3)
dc va1 0 $&vddc 0.5m
let vt2 = -1
meas dc vt2 when v(x1.b)=v(x1.a)
dc va2 0 $&vddc 0.5m
let alift = -1
let aldc = -1
meas dc alift when i(va2)=1e-6 fall=1
meas dc aldc when i(va2)=0 fall=1
if dc1.vt2 > 0 and alift > 0 and aldc > 0
  let vt2_mv = 1000*dc1.vt2
  let alift_mv = 1000*alift
  let alift_dc_mv = 1000*aldc
  let a0_mv = 1000*op1.xa0
  let vlift_m_mv = 1000*(vddc - dc1.vt2)
  let m1_mv = 1000*(alift - dc1.vt2)
  let m0_mv = 1000*(dc1.vt2 - op1.xa0)
  let bl0_mv = 1000*op1.xbl0
  print vt2_mv alift_mv alift_dc_mv a0_mv vlift_m_mv m1_mv m0_mv bl0_mv
else
  echo "wmargin: a measure found nothing (INV2 trip or A_lift); no figure"
end
.endc
.end
