hsnm: standby hold static noise margin of a bitcell at its row's settled clamp level and start-up peak
.include $ROOT/spice/row.sp
VDD VDD 0 {vdd}

* BITLINES AT VDD (precharge on in standby)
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

* VDDP BEHIND A HEADER: off for the settled solution, on through the transient, so that only the
* start-up's own latch can end its pull-up
VHG hgs 0 dc {vdd} pwl(0 0 1u 0)
RHG hgs HG 200
XHDR VDDP HG VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XCDOM VDDP 0 cparasitic C=4p
XRDOM VDDP 0 0 rppd w=0.5e-6 l=36e-6

* STBY AT 10 NS through the driver's impedance into the row's gates
VST STBYS 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
RST STBYS STBY 1k
VSTN STBYNS 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RSTN STBYNS STBY_N 1k

* ONE SIXTEENTH OF THE FOOTER: VGA as the array sets it when its sixteen rows are alike (the
* resistor sixteen times as long, the switches a sixteenth as wide)
XMF1 VGA STBY_N FM 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMF2 FM STBY_N 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XRGA VGA 0 0 rhigh w=0.5e-6 l=81.6e-3 m=1 b=0

* WL held low by its driver's keeper, LIFT low (sequencer in reset), VLIFT (liftgen off) to ground
RWL WL 0 1k
RLF LIFT 0 1k
RVL VLIFT 0 1k
XR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL LIFT VLIFT STBY STBY_N VGA VDDP VDD 0 row
* BUTTERFLY SOURCES, each through a resistor switched by alter (open: 1 Tohm)
VFS FS 0 0
RFS FS xr.vs 1e12
VFA FA 0 0
RFA FA xr.xc0.a 1e12
VFB FB 0 0
RFB FB xr.xc0.b 1e12
* STORED WORD 0011 0101 1100 1010 (bit k on node A of cell k)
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
* SETTLED STANDBY
* A free operating point can lose the word at slow and cold, where the balance is femtoamperes, so VS
* is swept from a bench source and the settled level is where that source's current is zero.
* The sweep's first point can converge to the cells' metastable point (both nodes near 0.43 V at ss
* 85 C, 16 uA from VS) where gmin stepping drops the node sets, though a transient from the stored
* word holds it there. The sweep is then started a little higher, up to 0.2 V, from the first start
* whose first point holds the word; the continuation keeps it on that branch.
alter RFS = 1m
set held = 0
set vs_start_used = 0
foreach vs_start 0 0.05 0.1 0.15 0.2
  if $held eq 0
    dc VFS $vs_start $vddv 5m
    let ifs = i(vfs)
    let ha0 = v(xr.xc0.a)
    let ha1 = v(xr.xc1.a)
    let ha13 = v(xr.xc13.a)
    let ha15 = v(xr.xc15.a)
    let lost0 = (ha0[0] gt 0.5*vdd_v) + (ha1[0] lt 0.5*vdd_v) + (ha15[0] gt 0.5*vdd_v) + (ha13[0] lt 0.5*vdd_v)
    set lostv = $&lost0
    let rising = ifs[0] gt 0
    set risingv = $&rising
    set vs_start_used = $vs_start
    if ($lostv eq 0) & ($risingv eq 1)
      set held = 1
    end
  end
end
if $held eq 0
  echo "hsnm: no sweep start up to 0.2 V holds the word with current into VS"
  quit 1
end
echo "sweep_start_v = $vs_start_used"
meas dc vs_set_v when ifs=0 fall=1
set vsset = $&vs_set_v
* the word at the settled point, from the sweep and from an operating point solved there: each
* alone loses it in some cold samples (gmin stepping drops the node sets), so one must hold it
meas dc a0 find v(xr.xc0.a) when ifs=0 fall=1
meas dc a1 find v(xr.xc1.a) when ifs=0 fall=1
meas dc a13 find v(xr.xc13.a) when ifs=0 fall=1
meas dc a15 find v(xr.xc15.a) when ifs=0 fall=1
meas dc vga_v find v(vga) when ifs=0 fall=1
let bad_sweep = (a0 gt 0.5*vdd_v) + (a1 lt 0.5*vdd_v) + (a15 gt 0.5*vdd_v) + (a13 lt 0.5*vdd_v)
let vs_settled_mv = 1000*vs_set_v
let vga_settled_mv = 1000*vga_v
set vsmv = $&vs_settled_mv
set vgamv = $&vga_settled_mv
set bsw = $&bad_sweep
alter VFS dc = $vsset
op
let bad_op = (v(xr.xc0.a) gt 0.5*vdd_v) + (v(xr.xc1.a) lt 0.5*vdd_v)
let bad_op = bad_op + (v(xr.xc15.a) gt 0.5*vdd_v) + (v(xr.xc13.a) lt 0.5*vdd_v)
if ($bsw gt 0) & (bad_op gt 0)
  echo "hsnm: the word is lost at the settled standby level"
  quit 1
end
let vs_settled_mv = $vsmv
let vga_settled_mv = $vgamv
let vsb_settled_mv = 1000*v(xr.vsb)
echo "vs_settled_mv = $&vs_settled_mv"
echo "vsb_settled_mv = $&vsb_settled_mv"
echo "vga_settled_mv = $&vga_settled_mv"
* START-UP PEAK: entry from the awake state with VDDP up, VS free
alter RFS = 1e12
tran 20p 300n 0 0.25n
meas tran vs_pk_v max v(xr.vs) from=10n to=300n
let vs_peak_mv = 1000*vs_pk_v
set vspk = $&vs_pk_v
echo "vs_peak_mv = $&vs_peak_mv"
* BUTTERFLY AT THE SETTLED LEVEL
alter VFS dc = $vsset
alter RFS = 1m
alter RFA = 1m
dc VFA 0 $vddv 2m
set plot_a = $curplot
alter RFA = 1e12
alter RFB = 1m
dc VFB 0 $vddv 2m
set plot_b = $curplot
wrdata butterfly_settled.dat {$plot_a}.v(xr.xc0.b) {$plot_b}.v(xr.xc0.a)
* BUTTERFLY AT THE START-UP PEAK
alter VFS dc = $vspk
alter RFB = 1e12
alter RFA = 1m
dc VFA 0 $vddv 2m
set plot_a = $curplot
alter RFA = 1e12
alter RFB = 1m
dc VFB 0 $vddv 2m
set plot_b = $curplot
wrdata butterfly_peak.dat {$plot_a}.v(xr.xc0.b) {$plot_b}.v(xr.xc0.a)
.endc
.end
