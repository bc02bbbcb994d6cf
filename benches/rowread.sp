rowread: far bit of the drawn row read through its own WL driver
.include $ROOT/build/xschem/dec_nor2.spice
.include $ROOT/build/xschem/footer.spice
.csparam vdd_p = {vdd}
VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}

* CONTROLS
* read, awake, footer on
VLIFT lifts 0 0
RLIFT lifts LIFT 200
VISO isos 0 0
RISO isos ISO 200
VSTB stbys 0 0
RSTB stbys STBY 200
VSTBN stbyns 0 {vdd}
RSTBN stbyns STBY_N 200
* liftgen idle
RVL VLIFT 0 10k
XFOOT VGA STBY_N 0 footer

* DECODE
* precharge off 0.4 ns before the decode edge
VPRE pres 0 PWL(0 0 1.0n 0 1.1n {vdd})
RPRE pres PRE_N 200
VDA das 0 0
RDA das DA 200
VDB dbs 0 PWL(0 {vdd} 1.5n {vdd} 1.6n 0)
RDB dbs DB 200
* row NOR, other input low
XNOR DA DB WLIN VDDP 0 dec_nor2
* decoder output wire
XCWLIN WLIN 0 cparasitic C=3f

XROW BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WLIN LIFT VLIFT STBY STBY_N VGA ISO VDDP VDD 0 rowcrit

* COLUMN LOADS
.subckt colload BL SN PRE_N VDDP VDD VSS
XPRE BL PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* access junctions of the other fifteen rows
XOFF BL VSS VSS VSS sg13_lv_nmos w=0.45u l=0.5u ng=1 m=15 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* sense input stage, high trip (as in sense)
XMPS SN BL VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNS SN BL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCSN SN VSS cparasitic C=2f
* BL wire below the row and into the periphery
XCBL BL VSS cparasitic C=10f
.ends
XL0 BL0 SN0 PRE_N VDDP VDD 0 colload
XL1 BL1 SN1 PRE_N VDDP VDD 0 colload
XL2 BL2 SN2 PRE_N VDDP VDD 0 colload
XL3 BL3 SN3 PRE_N VDDP VDD 0 colload
XL4 BL4 SN4 PRE_N VDDP VDD 0 colload
XL5 BL5 SN5 PRE_N VDDP VDD 0 colload
XL6 BL6 SN6 PRE_N VDDP VDD 0 colload
XL7 BL7 SN7 PRE_N VDDP VDD 0 colload
XL8 BL8 SN8 PRE_N VDDP VDD 0 colload
XL9 BL9 SN9 PRE_N VDDP VDD 0 colload
XL10 BL10 SN10 PRE_N VDDP VDD 0 colload
XL11 BL11 SN11 PRE_N VDDP VDD 0 colload
XL12 BL12 SN12 PRE_N VDDP VDD 0 colload
XL13 BL13 SN13 PRE_N VDDP VDD 0 colload
XL14 BL14 SN14 PRE_N VDDP VDD 0 colload
XL15 BL15 SN15 PRE_N VDDP VDD 0 colload

* STORED WORD
* all sixteen cells hold 0 (every read current returns through VS)
.ic v(xrow.xc0.a)=0 v(xrow.xc1.a)=0 v(xrow.xc2.a)=0 v(xrow.xc3.a)=0
+ v(xrow.xc4.a)=0 v(xrow.xc5.a)=0 v(xrow.xc6.a)=0 v(xrow.xc7.a)=0
+ v(xrow.xc8.a)=0 v(xrow.xc9.a)=0 v(xrow.xc10.a)=0 v(xrow.xc11.a)=0
+ v(xrow.xc12.a)=0 v(xrow.xc13.a)=0 v(xrow.xc14.a)=0 v(xrow.xc15.a)=0
.ic v(xrow.xc0.b)={vdd} v(xrow.xc1.b)={vdd} v(xrow.xc2.b)={vdd} v(xrow.xc3.b)={vdd}
+ v(xrow.xc4.b)={vdd} v(xrow.xc5.b)={vdd} v(xrow.xc6.b)={vdd} v(xrow.xc7.b)={vdd}
+ v(xrow.xc8.b)={vdd} v(xrow.xc9.b)={vdd} v(xrow.xc10.b)={vdd} v(xrow.xc11.b)={vdd}
+ v(xrow.xc12.b)={vdd} v(xrow.xc13.b)={vdd} v(xrow.xc14.b)={vdd} v(xrow.xc15.b)={vdd}

.control
save v(wlin) v(xrow.wl) v(xrow.vs) v(bl15) v(sn15) v(xrow.xc15.a)
tran 5p 5n 0 10p
let vh = vdd_p/2
let vb = vdd_p - 0.1

* every measure starts at -1, so one that finds nothing is counted
let tin = -1
let twl = -1
let t100 = -1
let tsn = -1
let vbl = -1
let vsmax = -1
let wlhi = -1
let amax = -1

* MEASURES
meas tran tin when v(wlin)=$&vh rise=1
meas tran twl when v(xrow.wl)=$&vh rise=1
meas tran t100 when v(bl15)=$&vb fall=1
meas tran tsn when v(sn15)=$&vh rise=1
let tx = twl + 1n
meas tran vbl find v(bl15) at=$&tx
meas tran vsmax max v(xrow.vs) from=1.5n to=5n
meas tran wlhi find v(xrow.wl) at=4.9n
meas tran amax max v(xrow.xc15.a) from=1.5n to=5n

* FIGURES
let nfail = 0
foreach name tin twl t100 tsn vbl vsmax wlhi amax
  if $name < 0
    let nfail = nfail + 1
  end
end
let wl_t_ns = (twl - tin)*1e9
let bl100_t_ns = (t100 - twl)*1e9
let swing_mv = 1000*(vdd_p - vbl)
let trip_t_ns = (tsn - tin)*1e9
let vs_mv = 1000*vsmax
let wl_read_mv = 1000*wlhi
echo "failed_measures = $&nfail"
echo "wl_t_ns = $&wl_t_ns"
echo "bl100_t_ns = $&bl100_t_ns"
echo "swing_mv = $&swing_mv"
echo "trip_t_ns = $&trip_t_ns"
echo "vs_mv = $&vs_mv"
let a_max_mv = 1000*amax
echo "wl_read_mv = $&wl_read_mv"
echo "a_max_mv = $&a_max_mv"
.endc
.end
