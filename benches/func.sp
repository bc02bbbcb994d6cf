func: whole Bogret macro on transistors at 50 MHz (schematic netlists, sequencer as kit cells)
* What it measures: errors (wrong Q bits over every read), access_t_ns (CLK 50% to the last Q bit
* valid), wake_t_ns (release edge to the last Q bit of the read issued on it), read_e_pj (supply
* energy per ordinary read); the figures come from benches/func_check.py on the waveforms below.
* Sequence: benches/func_gen.py (power-up asleep, checkerboard, sleeps released by reads and by a
* write that must not be performed, inverse, all-0 and all-1 words, neighbour reads).
* Load: every input driven through 200 ohm with 100 ps edges; each Q pin into 10 fF.
* Solver: KLU, the default relative tolerance 1e-3 and rshunt = 1e12 ohm (this deck only; the
* configuration's 1e-4 stands for the small benches). On the first 400 ns of this run at tt the
* supply energy of each 100 ns window agreed within 0.1% with reltol 1e-4 and a 50 ps step, in a
* third of the time; the whole run has about 3500 PSP devices, and 90 minutes were not enough at
* 1e-4 and 50 ps. Without rshunt the run stopped at 1.294 us (timestep too small at CLK, singular
* matrix at nodes of the collapsing VDDP domain) with KLU and with the default solver alike; the
* 1e12 ohm from each node to ground adds at most 1.3 pA a node.
.option klu reltol=1e-3 rshunt=1e12
.include $ROOT/spice/row.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/build/seq/seq.spice
.include $ROOT/spice/bogret.sp
.include $ROOT/benches/func_stim.sp
XMACRO CLK EN WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 bogret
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
.save v(CLK) v(VDD) i(VVDD) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.control
set wr_singlescale
set wr_vecnames
run
wrdata func.dat v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(VDD) i(VVDD)
.endc
.end
