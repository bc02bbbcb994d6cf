decode: row decoder + 16 WL drivers, WLEN to WL timing and address-change glitches
.include $ROOT/spice/decoder.sp
.subckt wlload WL VDD VSS
XN0 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN3 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN4 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN5 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN6 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN7 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN8 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN9 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN10 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN11 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN12 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN13 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN14 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN15 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCW WL VSS cparasitic C=9f
.ends
VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VISO ISO 0 0
VA0 a0s 0 PWL(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 21n 0 21.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd})
RA0 a0s A0 200
VA1 a1s 0 PWL(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0 31n 0 31.1n {vdd} 36n {vdd} 36.1n 0)
RA1 a1s A1 200
VA2 a2s 0 PWL(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0)
RA2 a2s A2 200
VA3 a3s 0 PWL(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 16n 0 16.1n {vdd} 21n {vdd} 21.1n 0 26n 0 26.1n {vdd} 31n {vdd} 31.1n 0 36n 0 36.1n {vdd})
RA3 a3s A3 200
VWLEN wlens 0 PWL(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0 7.5n 0 7.6n {vdd} 9.5n {vdd} 9.6n 0 12.5n 0 12.6n {vdd} 14.5n {vdd} 14.6n 0 17.5n 0 17.6n {vdd} 19.5n {vdd} 19.6n 0 22.5n 0 22.6n {vdd} 24.5n {vdd} 24.6n 0 27.5n 0 27.6n {vdd} 29.5n {vdd} 29.6n 0 32.5n 0 32.6n {vdd} 34.5n {vdd} 34.6n 0 37.5n 0 37.6n {vdd} 39.5n {vdd} 39.6n 0)
RWLEN wlens WLEN 200
* measuring aid only (not a circuit input): 1 while the address changes with WLEN low
VWIN win 0 PWL(0 0 0.69n 0 0.7n 1 2.5n 1 2.51n 0 5.69n 0 5.7n 1 7.5n 1 7.51n 0 10.69n 0 10.7n 1 12.5n 1 12.51n 0 15.69n 0 15.7n 1 17.5n 1 17.51n 0 20.69n 0 20.7n 1 22.5n 1 22.51n 0 25.69n 0 25.7n 1 27.5n 1 27.51n 0 30.69n 0 30.7n 1 32.5n 1 32.51n 0 35.69n 0 35.7n 1 37.5n 1 37.51n 0)
XDEC A0 A1 A2 A3 WLEN WLIN0 WLIN1 WLIN2 WLIN3 WLIN4 WLIN5 WLIN6 WLIN7 WLIN8 WLIN9 WLIN10 WLIN11 WLIN12 WLIN13 WLIN14 WLIN15 VDDP 0 decoder
XWD0 WL0 WLIN0 0 ISO VDDP VDD 0 wldrv
XL0 WL0 VDD 0 wlload
XWD1 WL1 WLIN1 0 ISO VDDP VDD 0 wldrv
XL1 WL1 VDD 0 wlload
XWD2 WL2 WLIN2 0 ISO VDDP VDD 0 wldrv
XL2 WL2 VDD 0 wlload
XWD3 WL3 WLIN3 0 ISO VDDP VDD 0 wldrv
XL3 WL3 VDD 0 wlload
XWD4 WL4 WLIN4 0 ISO VDDP VDD 0 wldrv
XL4 WL4 VDD 0 wlload
XWD5 WL5 WLIN5 0 ISO VDDP VDD 0 wldrv
XL5 WL5 VDD 0 wlload
XWD6 WL6 WLIN6 0 ISO VDDP VDD 0 wldrv
XL6 WL6 VDD 0 wlload
XWD7 WL7 WLIN7 0 ISO VDDP VDD 0 wldrv
XL7 WL7 VDD 0 wlload
XWD8 WL8 WLIN8 0 ISO VDDP VDD 0 wldrv
XL8 WL8 VDD 0 wlload
XWD9 WL9 WLIN9 0 ISO VDDP VDD 0 wldrv
XL9 WL9 VDD 0 wlload
XWD10 WL10 WLIN10 0 ISO VDDP VDD 0 wldrv
XL10 WL10 VDD 0 wlload
XWD11 WL11 WLIN11 0 ISO VDDP VDD 0 wldrv
XL11 WL11 VDD 0 wlload
XWD12 WL12 WLIN12 0 ISO VDDP VDD 0 wldrv
XL12 WL12 VDD 0 wlload
XWD13 WL13 WLIN13 0 ISO VDDP VDD 0 wldrv
XL13 WL13 VDD 0 wlload
XWD14 WL14 WLIN14 0 ISO VDDP VDD 0 wldrv
XL14 WL14 VDD 0 wlload
XWD15 WL15 WLIN15 0 ISO VDDP VDD 0 wldrv
XL15 WL15 VDD 0 wlload
.option method=gear reltol=1e-4
.tran 5p 41n
.control
save v(wlen) v(wlens) v(win) v(a0s) v(a1s) v(a2s) v(a3s) v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
run
let vh = v(vdd)[0]/2
let tw = 0
let twf = 0
meas tran tr0 trig v(wlen) val=$&vh rise=1 targ v(wl0) val=$&vh rise=1
meas tran tf0 trig v(wlen) val=$&vh fall=1 targ v(wl0) val=$&vh fall=1
if tr0 > tw
 let tw = tr0
end
if tf0 > twf
 let twf = tf0
end
meas tran tr1 trig v(wlen) val=$&vh rise=2 targ v(wl15) val=$&vh rise=1
meas tran tf1 trig v(wlen) val=$&vh fall=2 targ v(wl15) val=$&vh fall=1
if tr1 > tw
 let tw = tr1
end
if tf1 > twf
 let twf = tf1
end
meas tran tr2 trig v(wlen) val=$&vh rise=3 targ v(wl5) val=$&vh rise=1
meas tran tf2 trig v(wlen) val=$&vh fall=3 targ v(wl5) val=$&vh fall=1
if tr2 > tw
 let tw = tr2
end
if tf2 > twf
 let twf = tf2
end
meas tran tr3 trig v(wlen) val=$&vh rise=4 targ v(wl10) val=$&vh rise=1
meas tran tf3 trig v(wlen) val=$&vh fall=4 targ v(wl10) val=$&vh fall=1
if tr3 > tw
 let tw = tr3
end
if tf3 > twf
 let twf = tf3
end
meas tran tr4 trig v(wlen) val=$&vh rise=5 targ v(wl3) val=$&vh rise=1
meas tran tf4 trig v(wlen) val=$&vh fall=5 targ v(wl3) val=$&vh fall=1
if tr4 > tw
 let tw = tr4
end
if tf4 > twf
 let twf = tf4
end
meas tran tr5 trig v(wlen) val=$&vh rise=6 targ v(wl12) val=$&vh rise=1
meas tran tf5 trig v(wlen) val=$&vh fall=6 targ v(wl12) val=$&vh fall=1
if tr5 > tw
 let tw = tr5
end
if tf5 > twf
 let twf = tf5
end
meas tran tr6 trig v(wlen) val=$&vh rise=7 targ v(wl6) val=$&vh rise=1
meas tran tf6 trig v(wlen) val=$&vh fall=7 targ v(wl6) val=$&vh fall=1
if tr6 > tw
 let tw = tr6
end
if tf6 > twf
 let twf = tf6
end
meas tran tr7 trig v(wlen) val=$&vh rise=8 targ v(wl9) val=$&vh rise=1
meas tran tf7 trig v(wlen) val=$&vh fall=8 targ v(wl9) val=$&vh fall=1
if tr7 > tw
 let tw = tr7
end
if tf7 > twf
 let twf = tf7
end
let b0 = v(a0s) gt vh
let b1 = v(a1s) gt vh
let b2 = v(a2s) gt vh
let b3 = v(a3s) gt vh
let hi = v(wlens) gt vh
let lo = v(win) gt 0.5
let g = 0
let sel = (1-b0)*(1-b1)*(1-b2)*(1-b3)
let gl = vecmax(v(wl0)*lo)
let gh = vecmax(v(wl0)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = b0*(1-b1)*(1-b2)*(1-b3)
let gl = vecmax(v(wl1)*lo)
let gh = vecmax(v(wl1)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = (1-b0)*b1*(1-b2)*(1-b3)
let gl = vecmax(v(wl2)*lo)
let gh = vecmax(v(wl2)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = b0*b1*(1-b2)*(1-b3)
let gl = vecmax(v(wl3)*lo)
let gh = vecmax(v(wl3)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = (1-b0)*(1-b1)*b2*(1-b3)
let gl = vecmax(v(wl4)*lo)
let gh = vecmax(v(wl4)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = b0*(1-b1)*b2*(1-b3)
let gl = vecmax(v(wl5)*lo)
let gh = vecmax(v(wl5)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = (1-b0)*b1*b2*(1-b3)
let gl = vecmax(v(wl6)*lo)
let gh = vecmax(v(wl6)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = b0*b1*b2*(1-b3)
let gl = vecmax(v(wl7)*lo)
let gh = vecmax(v(wl7)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = (1-b0)*(1-b1)*(1-b2)*b3
let gl = vecmax(v(wl8)*lo)
let gh = vecmax(v(wl8)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = b0*(1-b1)*(1-b2)*b3
let gl = vecmax(v(wl9)*lo)
let gh = vecmax(v(wl9)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = (1-b0)*b1*(1-b2)*b3
let gl = vecmax(v(wl10)*lo)
let gh = vecmax(v(wl10)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = b0*b1*(1-b2)*b3
let gl = vecmax(v(wl11)*lo)
let gh = vecmax(v(wl11)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = (1-b0)*(1-b1)*b2*b3
let gl = vecmax(v(wl12)*lo)
let gh = vecmax(v(wl12)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = b0*(1-b1)*b2*b3
let gl = vecmax(v(wl13)*lo)
let gh = vecmax(v(wl13)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = (1-b0)*b1*b2*b3
let gl = vecmax(v(wl14)*lo)
let gh = vecmax(v(wl14)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let sel = b0*b1*b2*b3
let gl = vecmax(v(wl15)*lo)
let gh = vecmax(v(wl15)*hi*(1-sel))
if gl > g
 let g = gl
end
if gh > g
 let g = gh
end
let t_wl_ns = tw*1e9
let t_wlfall_ns = twf*1e9
let t_wl0_ns = tr0*1e9
let t_wl15_ns = tr1*1e9
let wl_glitch_pct = 100*g/(2*vh)
echo "t_wl_ns = $&t_wl_ns"
echo "t_wl_row0_ns = $&t_wl0_ns"
echo "t_wl_row15_ns = $&t_wl15_ns"
echo "t_wlfall_ns = $&t_wlfall_ns"
echo "wl_glitch_pct = $&wl_glitch_pct"
.endc
.end
