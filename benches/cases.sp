cases: whole Bogret macro at 50 MHz, release-edge write, all-0 and all-1 words, short sleeps
.option klu reltol=1e-3 rshunt=1e12
.include $ROOT/spice/row.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/build/seq/seq.spice
.include $ROOT/spice/bogret.sp
.include $ROOT/benches/cases_stim.sp
XMACRO CLK EN WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 bogret_drawn
* Q LOADS
XCQ0 Q0 0 cparasitic C=10f
XCQ1 Q1 0 cparasitic C=10f
XCQ2 Q2 0 cparasitic C=10f
XCQ3 Q3 0 cparasitic C=10f
XCQ4 Q4 0 cparasitic C=10f
XCQ5 Q5 0 cparasitic C=10f
XCQ6 Q6 0 cparasitic C=10f
XCQ7 Q7 0 cparasitic C=10f
XCQ8 Q8 0 cparasitic C=10f
XCQ9 Q9 0 cparasitic C=10f
XCQ10 Q10 0 cparasitic C=10f
XCQ11 Q11 0 cparasitic C=10f
XCQ12 Q12 0 cparasitic C=10f
XCQ13 Q13 0 cparasitic C=10f
XCQ14 Q14 0 cparasitic C=10f
XCQ15 Q15 0 cparasitic C=10f
.save v(CLK) v(VDD) i(VVDD) v(xmacro.xcore.vddp) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5)
+ v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.control
set wr_singlescale
set wr_vecnames
run
let vddp = v(xmacro.xcore.vddp)
wrdata cases.dat v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(VDD) i(VVDD) vddp
.endc
.end
