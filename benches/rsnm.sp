rsnm: read static noise margin of a bitcell in a row, ground switch carrying an all-zero read
* Measures, on one row (spice/row.sp: sixteen bitcells and rowctl, with its wire loads):
*   snm_mv      (post, benches/snm.py) Seevinck largest-square SNM of cell 0's read butterfly
*   snm_read_mv the same figure under the file's name
*   vs_read_mv  VS (N11 sources) as rowctl's ground stack leaves it with all sixteen cells reading 0
*   vs_read_max_mv  highest VS while cell 0's butterfly is swept (its own current adds to the fifteen)
* Read condition: WL high, LIFT low, STBY low, VDDP = VDD, every BL held at VDD (precharged and
* not yet discharged: the worst case for a stored 0, R4). Cells 1-15 store 0, so sixteen read
* currents (BL -> N13 -> A -> N11 -> VS) flow through the VS ground stack (R4).
* Butterfly: cell 0's loop is broken by forcing one storage node at a time from a bench source
* through 1 mohm (the other side's resistor opened to 1 Tohm with alter), in one run, so both
* curves come from the same mismatch draw:
*   curve 1: A forced 0..VDD, B = INV2(A) (P12/N12, source VSB)
*   curve 2: B forced 0..VDD, A = INV1(B) against the access N13 from BL at VDD (source VS)
* written as butterfly_read.dat (A_swept B_out B_swept A_out) for benches/snm.py.
.include $ROOT/spice/row.sp
VDD VDD 0 {vdd}
* bitlines precharged and held at VDD through 10 ohm each (a read 0 draws tens of uA: < 1 mV)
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
* controls through 200 ohm: WL high, LIFT low, not in standby, VDDP up; VLIFT (liftgen off) to ground
VWL WLS 0 {vdd}
RWL WLS WL 200
VLF LIFTS 0 0
RLF LIFTS LIFT 200
VVL VLIFTS 0 0
RVL VLIFTS VLIFT 1k
VST STBYS 0 0
RST STBYS STBY 200
VSTN STBYNS 0 {vdd}
RSTN STBYNS STBY_N 200
VDP VDDPS 0 {vdd}
RDP VDDPS VDDP 10
XR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL LIFT VLIFT STBY STBY_N VDDP VDD 0 row
* cell 0's loop breakers: sources on A and B of xr.xc0, each through a resistor switched by alter
VFA FA 0 0
RFA FA xr.xc0.a 1e12
VFB FB 0 0
RFB FB xr.xc0.b 1e12
* stored data: all sixteen cells hold 0 (A low, B high)
.nodeset v(xr.xc0.a)=0 v(xr.xc0.b)={vdd}
.nodeset v(xr.xc1.a)=0 v(xr.xc1.b)={vdd} v(xr.xc2.a)=0 v(xr.xc2.b)={vdd}
.nodeset v(xr.xc3.a)=0 v(xr.xc3.b)={vdd} v(xr.xc4.a)=0 v(xr.xc4.b)={vdd}
.nodeset v(xr.xc5.a)=0 v(xr.xc5.b)={vdd} v(xr.xc6.a)=0 v(xr.xc6.b)={vdd}
.nodeset v(xr.xc7.a)=0 v(xr.xc7.b)={vdd} v(xr.xc8.a)=0 v(xr.xc8.b)={vdd}
.nodeset v(xr.xc9.a)=0 v(xr.xc9.b)={vdd} v(xr.xc10.a)=0 v(xr.xc10.b)={vdd}
.nodeset v(xr.xc11.a)=0 v(xr.xc11.b)={vdd} v(xr.xc12.a)=0 v(xr.xc12.b)={vdd}
.nodeset v(xr.xc13.a)=0 v(xr.xc13.b)={vdd} v(xr.xc14.a)=0 v(xr.xc14.b)={vdd}
.nodeset v(xr.xc15.a)=0 v(xr.xc15.b)={vdd}
.control
* 1: all sixteen cells read 0; VS from the ground stack
op
let vdd_v = v(vdd)
set vddv = $&vdd_v
let a_ok = v(xr.xc0.a) lt 0.5*vdd_v
if a_ok
else
  echo "rsnm: cell 0 does not hold its 0 in the read operating point"
  quit 1
end
let vs_read_mv = 1000*v(xr.vs)
echo "vs_read_mv = $&vs_read_mv"
* 2: curve 1, A forced, B = INV2(A)
alter RFA = 1m
dc VFA 0 $vddv 2m
let vsmax1 = vecmax(v(xr.vs))
set vsm1 = $&vsmax1
* 3: curve 2, B forced, A = INV1(B) against N13
alter RFA = 1e12
alter RFB = 1m
dc VFB 0 $vddv 2m
let vsmax = vecmax(v(xr.vs))
let vsmax1 = $vsm1
if vsmax1 gt vsmax
  let vsmax = vsmax1
end
let vs_read_max_mv = 1000*vsmax
echo "vs_read_max_mv = $&vs_read_max_mv"
wrdata butterfly_read.dat dc1.v(xr.xc0.b) dc2.v(xr.xc0.a)
.endc
.end
