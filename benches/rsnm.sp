rsnm: read butterfly of a cell in a row reading an all-zero word through its ground switch and the footer
.include $ROOT/spice/row.sp
VDD VDD 0 {vdd}

* BITLINES
* precharged and held at VDD through 10 ohm each (a read 0 draws tens of uA: under 1 mV)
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

* CONTROLS
* read: wordline driver input high, LIFT low (read WL level), not in standby; liftgen off
VDP VDDPS 0 {vdd}
RDP VDDPS VDDP 10
VIN INS 0 {vdd}
RIN INS WLIN 200
VLF LIFTS 0 0
RLF LIFTS LIFT 200
VISO ISOS 0 0
RISO ISOS ISO 200
VVL VLIFTS 0 0
RVL VLIFTS VLIFT 1k
VST STBYS 0 0
RST STBYS STBY 200
VSTN STBYNS 0 {vdd}
RSTN STBYNS STBY_N 200

XWD WL WLIN LIFT ISO VDDP VDD 0 wldrv
XR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL LIFT VLIFT STBY STBY_N VGA VDDP VDD 0 row
XFOOT VGA STBY_N 0 footer

* LOOP BREAKERS
* cell 0's A and B, each through a resistor switched by alter, so both curves share one draw
VFA FA 0 0
RFA FA xr.xc0.a 1e12
VFB FB 0 0
RFB FB xr.xc0.b 1e12

* STORED WORD
* Cells 1-15 have B held at VDD through 1 kohm: they read 0 and draw their read current, and the
* operating point cannot fall into the all-1 solution, which draws none (seen at ff, 85 C).
VHB HB 0 {vdd}
RHB1 HB xr.xc1.b 1k
RHB2 HB xr.xc2.b 1k
RHB3 HB xr.xc3.b 1k
RHB4 HB xr.xc4.b 1k
RHB5 HB xr.xc5.b 1k
RHB6 HB xr.xc6.b 1k
RHB7 HB xr.xc7.b 1k
RHB8 HB xr.xc8.b 1k
RHB9 HB xr.xc9.b 1k
RHB10 HB xr.xc10.b 1k
RHB11 HB xr.xc11.b 1k
RHB12 HB xr.xc12.b 1k
RHB13 HB xr.xc13.b 1k
RHB14 HB xr.xc14.b 1k
RHB15 HB xr.xc15.b 1k
.nodeset v(xr.xc0.a)=0 v(xr.xc0.b)={vdd}
.control
op
let vdd_v = v(vdd)
set vddv = $&vdd_v
let vs_read_mv = 1000*v(xr.vs)
let vga_read_mv = 1000*v(vga)
let wl_read_mv = 1000*v(wl)
echo "vs_read_mv = $&vs_read_mv"
echo "vga_read_mv = $&vga_read_mv"
echo "wl_read_mv = $&wl_read_mv"

* curve 1: A forced, B = INV2(A)
alter RFA = 1m
dc VFA 0 $vddv 2m
let vsmax1 = vecmax(v(xr.vs))
set vsm1 = $&vsmax1

* curve 2: B forced, A = INV1(B) against N13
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
