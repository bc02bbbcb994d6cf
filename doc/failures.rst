Design failures
===============

Each failure met while building Bogret: what failed, the cause, the fix and the figure before and
after. Figures are schematic unless said otherwise, from ``signoff sim signoff/bogret.toml BENCH``
at the corner named (or a development copy of that configuration with the changed cell, named so).

Bitcell: read SNM below 100 mV at ff (read_snm)
-----------------------------------------------
- Seen: ``rsnm`` at ff (1.32 V, -40 and 85 C, 40 samples) with N11 at 0.36 um (read ratio
  N11/N13 = 2.4): 88.08 mV worst (sample 36 at 85 C), 136 mV nominal.
- Cause: under an all-zero read the ground stack leaves VS at about 40 mV, and A of a read 0 rises
  by N13 against N11 towards INV2's deliberately low trip (the asymmetric cell); a ratio of 2.4
  left too little room for the sampled spread.
- Tried (nominal, ff 85 C): P12 L 0.3 um 159.9 mV; N13 L 0.18 um 158.2 mV; N12 0.2 um 143.6 mV;
  N11 0.42 um 156.4 mV; N11 0.42 um with P12 L 0.4 um 166.5 mV.
- Fix: N11 0.45 um (ratio 3), N13 unchanged (the write of 0 needs it). Development run with the new
  cell: 120.54 mV worst of 40 at ff, both temperatures (met); VS under the all-zero read 42 mV.
- Cost, to be seen in write1 and standby: a wider N11 pulls harder on a written-0 column's A during
  the lift, and leaks more in standby (0.45 um, source lifted).

Bitcell: PMOS off-current against the array's standby line
----------------------------------------------------------
- Seen: leakage gate (doc/gates/leakage.rst), ff 1.32 V 85 C: a PMOS 0.15/0.13 um off at Vgs = 0
  leaks 0.70 nA; each cell has one off PMOS, so 256 cells leak 180 nA from the PMOS alone against
  the array's 55 nA line.
- Cause: the kit's PMOS leaks by DIBL and short-channel roll-off at minimum length; the clamp on
  the NMOS sources does nothing for it (R10).
- Fix: P11 and P12 at L = 0.5 um (0.12 nA each at ff 85 C, 256 cells 31 nA). P12's length also
  lowers INV2's trip for the write lift (R1). The separate array rail VDDA was not needed (see
  doc/design_review.rst, R10).

Write lift: a follower cannot reach INV2's trip at ss
-----------------------------------------------------
- Seen: hand analysis on the leakage and write-margin decks: an NMOS follower from VDDP gives
  VDDP - Vtn(body); at ss, 1.08 V, -40 C it sources 27 nA/um at 0.6 V against INV2's trip of 0.53 V,
  so no replica-biased follower reaches V_T2 + 3 sigma there.
- Fix: liftgen is a 32 um PMOS switch from VDDP (VLIFT = VDDP during the lift); the zeros are
  written by N13 over the weak P11, and a written 0's A rests at 0.18 V (ss) to 0.33 V (ff).

Row controller: stacked-diode clamp set the standby level too high at cold slow corners
---------------------------------------------------------------------------------------
- Seen: ``entry`` at ss and sf (1.08 V, -40 C) with two stacked diode-connected NMOS (the lower on
  its own drain): VS settled at 0.49 V, above the start-up's sensed stop (peak 0.42 V), so entry
  never reached 90% of the settled level, and the cell rail fell to 0.59 V (hold margin).
- Cause: at cold slow corners the cells' leakage into VS is larger than the stack's diode current
  at 0.3-0.4 V, so the leakage balance, not the clamp, set the level.
- Fix: both gates of the two stacked minimum NMOS on VS (one diode of twice the length): VS holds
  at 0.29 V (ss) and 0.28 V (sf); at ff 85 C the ground stacks' leakage holds VS near 85 mV and the
  row's current rises 2%.

Row controller: the wake grounded VSB ahead of VS (the write-lift state)
------------------------------------------------------------------------
- Seen: ``entry`` at ss, wake soon after entry: with the VS-VSB join gated by STBY or by GN (on
  VDDP), it opened at the wake before GN came up, and VSB reached ground 0.2 V ahead of VS: a
  stored 0 then saw VS high and VSB grounded, the state that writes a 1.
- Fix: one join device gated by LN (the always-on NAND): on in standby, in the wake and in every
  cycle but this row's lift, so VS and VSB fall together; the entry bench prints vsb_vs_min_mv and
  vsb_vs_max_mv.

Entry bench: a second DC solution that loses the word
-----------------------------------------------------
- Seen: ``entry`` at cold corners: the operating point found a solution with VS near VDD/2 and the
  stored word lost, and measures on it found nothing.
- Fix (bench): node sets on VS and VSB at 0.25 V steer the DC solution to the settled state; a
  solution that lost the word prints no settled level, so settle_ns then fails rather than reading
  a wrong level.

Write of a 1 at ss and sf, -40 C: the lift cannot raise A past INV2's trip (write_time)
---------------------------------------------------------------------------------------
- Seen: ``write1`` at ss and sf (1.08 V, -40 C): no write of a 1 over a stored 0 within the lift
  in 80 sf samples (2 to 11 of 17 timed cells a sample reached 90% of VDD, the fastest in 2.157 ns;
  case A's bit 7 in 1 run of 40), at ss 1 cell of 34 in two samples (4.9 ns). The write-margin
  gate (doc/gates/wmargin.rst) agrees: A_lift - V_T2 is -65 .. -5 mV at sf and -81 .. -22 mV at ss.
  At tt write1 gives 1.95 ns worst of two samples.
- Cause: A can be raised only by NMOS devices (N11 as a follower from the lifted VS with gate B,
  N13 from the bitline with gate WL), so it stalls near VDD - Vtn with body effect, 0.46-0.54 V,
  while INV2's trip is 0.50-0.57 V at 1.08 V and -40 C. The plan (R1) counted VLIFT - V_T2, which
  is over 0.5 V but not the margin that flips the cell.
- Also seen: at ff and fs (1.32 V, 85 C) the lifted VS holds a written 0's A at 0.42-0.49 V
  through N11 against V_T2 of 0.46-0.53 V (V_T2 - A0 down to -8 mV at ff).
- Tried: a more skewed INV2 (N12 0.6-1.0 um, P12 L 0.5-2 um, nominal sf): V_T2 floors near Vtn
  (0.48-0.50 V at sf) and falls to 0.38-0.41 V at ff, under A0 there; the all-ones word then
  writes in 3.9-5.2 ns and case A still fails. Closes neither side.
- Fix: open (write_time pending); attempts so far: the skewed INV2 above (attempt 1), the write
  assist of the next entry (attempt 2) and the real lift with the revised cell (attempt 3).

Write assist on INV2's pull-up supply (attempt 2 on write_time, development copy only)
--------------------------------------------------------------------------------------
- Tried: P12's source on a new per-row node VDDB (n-well on VDD), driven by NAND2(WL, LIFT) on VDD
  in rowctl, so that the selected row's INV2 loses its pull-up during the lift; the lift gated by
  NOT VDDB so that VS rises only after VDDB has fallen. Runs: write1 with two samples a corner on a
  development configuration; nothing of it is in the product.
- Seen: alone it writes at ss in 3.2-7.1 ns for 8 of 17 cells: with its source at ground P12 takes
  B down only to A + |Vtp|, so B stalls at 0.85-1.0 V, P11 stays off, and N12 (gate A at about
  0.5 V) drains B at about 80 nA. With VDDB's pull-down at 0.3 um VDDB also fell 1 ns late.
- With N12 and N13 at L = 0.5 um as well (in this kit a longer NMOS has a lower threshold, R14):
  t_ns 2.30 / 2.34 ns at ss (missed by 0.34 ns), 1.60 sf, 1.12 tt, 0.85 ff, 0.98 fs, errors 0 at
  all five; read SNM at ff 205.6 mV (40 samples; VS under the all-zero read 20 mV).
- Cost: one cell at ff 85 C with VS = VSB = 85 mV leaks 4.46 nA (stored 0) and 1.28 nA (stored 1)
  against 0.61 and 0.71 nA for the product's cell (long N12 and N13 leak more off and tunnel more
  on): about four times the array's standby current, which already misses its row. Not taken.
- Left to try: something else that raises A in a write (a boosted wordline) without long NMOS in
  the cell.

Write of a 1 at ss and sf with the real lift (attempt 3 on write_time)
---------------------------------------------------------------------
- Tried: the revised plan's cell (N11 0.45/0.13, N12 0.50/0.13, N13 0.45/0.5, P11 0.15/0.5,
  P12 0.15/1.0 um), the shunt liftgen at the diode level, a lift source and clamp in each row (next
  entry), a faster ground-stack and lift gate, and the WL driver at 4 um.
- Seen: ``signoff sim signoff/bogret.toml write1 --corner ss,sf --samples 40 -j 2`` (schematic):
  at ss 21 of 40 samples do not write the 1 before the lift ends (errors up to 4), and the other
  19 reach 90% of VDD 4.08-5.22 ns after WL, after VS is grounded; at sf 38 of 40 write, in
  2.81-4.27 ns (two samples fail). Nominal (``--samples 0``) ss 3.56 ns, sf 2.37 ns. VS in the lift
  0.53-0.59 V (ss), VDDP down to 0.96 V (ss) and 0.93 V (sf). The write-margin gate
  (doc/gates/wmargin.rst, 40 samples) puts A 1 ns after WL only 21-38 mV (ss) and 2-35 mV (sf)
  above the cell's own INV2 trip, against the 100 mV it asks for.
- Cause: A of a stored 0 still tops out near WL - Vtn. With WL at the drooped VDDP (0.96-1.0 V at
  ss) A stands 20-40 mV above INV2's trip, so N12 takes B down in 2-3 ns instead of a few hundred
  picoseconds. Development copies of write1 at ss, 10 samples, with only the wordline driver's
  supply taken from an ideal source: at VDD + 0.12 V (1.20 V) every sample writes in 1.37-1.53 ns,
  at 1.32 V in 0.97-1.04 ns, with VS at 0.37-0.46 V. The WL level decides the write at slow and cold
  corners; the lift only has to get out of the way.
- Also tried (development copy, nominal ss): writing the whole word to 1 with the bitlines still
  precharged and then the 0s with VS grounded (no written-0 current during the lift): 3.0 ns.
- Fix: open. A WL above VDD can only be bounded at 1.32 V by knowing the supply, because at ff and
  fs VDD is 1.32 V already; no such detector is in the design. This is the third recorded miss.

Row lift switch: a PMOS at Vsg = VLIFT does not lift VS at ss
--------------------------------------------------------------
- Seen: ``write1`` at ss (nominal, 1.08 V, -40 C) with the shunt liftgen and only the row's lift
  PMOS MLIFT between VLIFT and VS: VS stayed at 45 mV with MLIFT 40 um (n-well on VDD), and reached
  only 0.15 V 2 ns after WL with MLIFT 120 um and its n-well on VLIFT. The 1 was not written.
- Cause: with its gate at VSS the switch sees Vsg = VLIFT, about 0.6 V, against |Vtp| with body
  effect near 0.65 V at ss -40 C. A DC run at ss gave 0.5-0.7 uA/um at Vsd 0.1-0.3 V with the well
  on VDD and 2.0-2.9 uA/um with the well on VLIFT, while fifteen written-0 columns draw about
  0.45 mA at VS = 0.6 V (N13 at 0.45/0.5 um draws more than the first cut's). That asks for
  150-600 um a row.
- Fix: each row gets its own lift source MLS, a 5 um PMOS from VDDP gated by LN (full Vsg), and
  MLIFT (40 um) stays as the path to the shared replica diode, which clamps VS where the source
  gives more than the zeros draw (fast, hot). The liftgen source went from 8 to 2 um with the diode
  from 80 to 20 um (same level, 0.62 V ss and 0.55 V ff unloaded), since it no longer carries the
  row's current. After: VS 0.57 V at ss and 0.65 V at ff in the middle of the lift (nominal).
- Cost: MLS adds a second gate on LN, so LN's NMOS went to 4 um, returned to VGA so that the stack
  sees a negative Vgs in standby; GN's NMOS went to 4 um so that the ground stack opens 0.2 ns after WL.

VDDP droops under the lift current, and WL with it
--------------------------------------------------
- Seen: ``write1`` at ss (nominal) with the liftgen source at 8 um: VDDP fell from 1.08 to 0.94 V
  during the lift, and WL (driven from VDDP) to 0.95 V; at ff VDDP fell to 1.04 V with MLS at 6 um.
  With MLS at 8 um instead of 5 um, ss wrote in 3.94 ns against 3.56 ns: the lower WL cost more than
  the higher VS gained.
- Cause: the lift current (the written-0 columns and what the shunt takes) comes through the
  header, about 385 ohm at ss, and the cell's A of a stored 0 tops out near WL - Vtn.
- Fix (partial): liftgen's own source at 2 um and MLS at 5 um. VDDP still falls to 0.96 V at ss
  (``vddp_min_mv`` in write1). Open: a stronger header or a lift source that does not load VDDP.

rsnm: the operating point fell into the all-1 solution (bench fault)
--------------------------------------------------------------------
- Seen: ``rsnm`` at ff 85 C, 40 samples: sample 31 stopped because cell 0 held a 1 at the
  operating point, and so did every other cell (VS at 4 uV, no read current): a valid solution
  that draws no current and would have given an optimistic margin.
- Fix: B of cells 1-15 held at VDD through 1 kohm, so they read 0 and draw their read current in
  every solution; the curves of cell 0 are swept as before. After: 40 of 40 samples ran.

write1: one run took 114 s (bench cost)
----------------------------------------
- Seen: ngspice's own accounting of one ss run: 60 of 114 s in matrix factoring with the default
  sparse solver; 200 runs would take 380 core-minutes.
- Fix: ``.option klu`` in the deck (as func has), 25 s a run at ss; the transient also starts
  from a DC solution and ends 6.2 ns later.

write1 bench: a loop variable read as a name (bench fault)
----------------------------------------------------------
- Seen: ``write1`` printed t_all_ns = 0 and took t_ns from bit 7 alone: in the control loop,
  ``xc$k.a`` was read by ngspice as a variable named ``k.a``, so none of case B's sixteen measures
  ran.
- Fix: the measures written out one by one, each starting at -1; a measure that finds nothing adds
  to errors and no timing or droop figure is printed from it.

Standby: the array leaks four times its line (standby_current)
--------------------------------------------------------------
- Seen: ``standby`` at ff (1.32 V, 85 C), three stored patterns: checkerboard 239.9 nA, all 0
  234.2 nA, all 1 246.5 nA (i_na = 246.5 nA against 100 nA); split for all 1: array 199.2, columns
  6.3, input latches 19.3, control (stbyctl with the header, liftgen) 21.7 nA. VS settles at
  85.5 mV, VDDP at 9 mV, no stored bit lost. At tt the checkerboard copy alone draws 5.87 nA.
- Cause: the budget (doc/gates/leakage.rst) took a cell's off NMOS as "source lifted, gate at 0".
  In the cell the off NMOS's gate is the other storage node, which sits at VS, so it sees Vgs = 0
  and gains only body effect, never a negative Vgs; and each row's 40 um two-high ground switch
  leaks 10-13 nA out of VS at ff, so VS settles at 78-86 mV instead of near 0.3 V. 11.6 nA a row.
- Tried (development decks, not in the product): a shared STBY_N-gated ground switch (2 x 80 um)
  under per-row ground stacks moved onto a new row node: array 186 -> 132 nA at ff; with P11/P12 at
  L = 1 um, 121 nA. Any diode clamp tried settles 0.14-0.25 V higher at ss and sf, -40 C than at ff;
  holding the cold level at or below 0.45 V (hold margin) keeps the array at 110 nA or more at ff.
- Fix: open (standby_current pending). The remaining choices are a clamp whose level tracks the
  corner or the lowered array PMOS rail VDDA (R10), both changes of the row's ports.

Standby: the array's clamp lifted on VGA (standby_current, attempts 2 and 3)
----------------------------------------------------------------------------
The record above is attempt 1. The rows' clamps and ground stacks now return to VGA, which the
array's own current lifts through the footer's rhigh resistor RGA, and the always-on periphery was
cut (inlat, stbyctl). Runs are ``standby --corner ff`` on the whole macro, three stored words a run.

- Attempt 2 (RGA 0.5 x 3400 um, new inlat, first stbyctl trims): 104.37 nA, all 0 the worst
  (checkerboard 99.94, all 1 95.64); array 67.06, columns 7.07, latches 9.73, control 20.50 nA;
  VS 542 mV, VGA 333 mV. Missed. With RGA at 1700 um and the old periphery a development
  operating point gave 126 nA (array 77.8 nA, VGA 209 mV), at 2550 um 68.6 nA in the array.
- Cause of the remainder: above 5 Mohm the array falls slowly (77.8, 68.6, 62.6 nA at 1700, 2550
  and 3400 um), and the control block still held two avoidable lines: the header gate's 6 um
  pull-down stack (2.9 nA) and the 0.6/0.2 um READY and RST_N pull-ups (0.7 nA each).
- Attempt 3 (RGA 0.5 x 5100 um, the HG pull-down 4 um, READY and RST_N pull-ups at L = 0.3 um):
  **94.78 nA**, all 0 the worst (checkerboard 90.71, all 1 86.88); array 59.31, columns 7.07,
  latches 9.73, control 18.67 nA; VS 618 mV, VGA 405 mV, VDDP 9 mV, no stored bit changed. Met.
- Cost: RGA is 11100 squares of rhigh (about 15 Mohm typical, 10 Mohm at ff and 85 C), a body of
  2550 um2 before the meander's spacing, several times the cell array's area. It also makes VGA
  slow, which the next entry records.

Standby: the write path's lift clamp leaked 9 nA
------------------------------------------------
- Seen: ``standby --corner ff`` on the merged design (write path with MLIFT 40 um and MLS, the
  clock gate and the VDDP clear): 105.81 nA, all 0 the worst (checkerboard 101.74, all 1 97.90);
  array 69.44 nA against 59.31 before the write path was merged; VGA 420 mV. Missed.
- Cause: MLIFT, the row's PMOS from VLIFT to VS, had grown from 8 to 40 um. In standby its gate
  sits at VDD and VLIFT near ground, so each row's 40 um leaks from the n-well and VS into VLIFT
  (sixteen rows, about 9 nA at ff and 85 C).
- Fix: MLIFT back to 8 um. ``standby --corner ff``: 96.44 nA (all 0; checkerboard 92.37, all 1
  88.53), array 60.07 nA, VGA 407 mV. Met. ``write1 --corner ff,fs,tt,ss --samples 8`` with it:
  t_ns 0.63-0.66 (ff), 0.69-0.72 (fs), 0.90-0.99 ns (tt), no wrong cell; at ss it misses as
  before (write_time). Both runs were made on a development copy of the merged tree.

Entry: VGA's time constant keeps VS far below its settled level for microseconds (clamp_startup)
------------------------------------------------------------------------------------------------
- Seen: ``entry --corner ff`` on the whole array (attempt 1 on this row since VGA): the start-up
  takes every row's VS to 327 mV within a few ns, but the settled level is 576 mV (VGA 365 mV);
  after the start-up ends VS drains into VGA through the clamp and 2.5 us after STBY it is at
  19.5% of settled, so no settle_ns is printed. A development run to 10 us showed VS at 254, 178,
  130 and 314 mV at 0.2, 1, 3 and 9.9 us, VGA at 57, 104, 96 and 156 mV.
- Cause: VGA is RGA (10 Mohm at ff) against about 0.5 pF (sixteen rows' 40 um ground switches'
  junctions, the footer's and RGA's own body capacitance), a time constant of about 5 us, while
  the start-up stops on an absolute level near the NMOS threshold (0.33 V at ff). Any resistor that
  lifts VGA enough for the standby row is too slow for a 1 us start-up.
- The same bench at the other corners: settle_ns 4.28 (tt), 4.98 (ss), 4.69 ns (sf), met; at fs VS
  is at 31% of its 412 mV settled level (VGA 220 mV) 2.5 us after STBY, so no figure. Where VGA
  stays low (ss, sf) the start-up peak (463 and 448 mV) is above the settled level and the row is
  settled at once.
- Fix: open (clamp_startup pending at ff and fs). The resistor's own body capacitance alone gives
  a distributed time constant near 2.5 us at 10 Mohm, so moving the row switches off VGA does not
  reach 1 us either. A VGA start-up would have to end on a level that tracks the array's leakage,
  high when hot and near zero when cold, and no such sense has been found yet. Attempt 2 follows.

Entry: the start-up stops where leakage is high (clamp_startup, attempt 2)
--------------------------------------------------------------------------
- Tried first (development copies of ``entry --corner ff`` on the extracted array): a charger in
  each rowctl sized by leakage, an off PMOS from VDD (8 um, gate on its source) through switches
  on STBY and on a latch that senses VGA, into VS or into VGA. It gives 22 nA a row at 0.2 V (an
  off NMOS at L = 0.5 um lost most of its current to body effect as its source rose). VS was at 49%
  (into VS) and 24% (into VGA, VGA at 0.18-0.23 V) of its settled level 2.5 us after STBY. The
  sixteen VS nodes hold about 2 pF together, four times VGA's lumped capacitance, so a charger sized
  by leakage would need 60-80 um of PMOS a row. Not taken.
- Seen in the same runs: once the start-up had stopped, VS fell by 0.14 V in 40 ns while VDDP
  collapsed. GN, the NAND on VDDP that gates MGA, fell with VDDP, and MGA's 40 um gate, on over a
  channel at VS, pulled VS down with it (about 55 fC a row). The same drag is part of attempt 1's
  fall from 327 mV.
- Cause of the miss: the start-up stopped near 0.29 V at ff (X's 4 um sense NMOS trips near the
  threshold, which is lowest where leakage is highest), so it left VS with too little charge to
  lift VGA, and VDDP's collapse then took some of it back.
- Fix: the start-up lifts VGA itself, through the clamps, from the charge it puts on the VS nodes,
  and its trip rises with leakage. X's sense is a long narrow NMOS (0.15/2 um, whose threshold is
  lower in this kit) against 0.3 um PMOS, so X trips near 0.78 V at ff and 85 C, 0.70 V at fs,
  0.62 V at tt and 0.50 V at ss and -40 C (DC sweep of the inverter alone, VDDP at VDD). The VS
  charge shares into VGA within about 20 ns. SU's own limit stays about 60 mV or more above X's trip (1 um
  PMOS, MSN2 0.15/3 um): in a development run at ss with SU's limit 10 mV above the trip, SU held VS
  at 0.46 V just under it and X never latched. The follower MSU is 2/0.5 um (lower threshold) so
  that VS passes the trip at ss and -40 C while VDDP droops. GN is now held low in standby (MGP3,
  4 um, in series with the NAND's PMOS, and MGN3, 0.15/0.13 um, to ground, both on STBY), so
  VDDP's collapse no longer reaches VS.
- Runs (``signoff sim signoff/bogret.toml entry --corner C -j 1`` with the bench of the next
  entry, drawn leaves extracted, no samples):

  ======  ==========  ==========  ===========  ==========  ============  ======
  corner  settle_ns   VS settled  VS at 2.5us  VS peak     VSB - VS at   errors
                      (mV)        / settled    (mV)        the wake (mV)
  ======  ==========  ==========  ===========  ==========  ============  ======
  ff      2.08        561.4       0.997        789         -63 / +59     0
  fs      2.15        411.7       1.30         777         -55 / +64     0
  tt      1.97        234.9       2.03         671         -84 / +66     0
  sf      2.37        290.8       1.50         563         -146 / +53    0
  ss      2.97        299.1       1.42         570         -139 / +49    0
  ======  ==========  ==========  ===========  ==========  ============  ======

  Met at every corner (attempt 2; ss with the bench fix of the next entry). ``standby --corner
  ff``: 94.19 nA (all 0; checkerboard 89.70, all 1 85.48), array 59.65, columns 6.23, latches
  9.82, control 18.50 nA; met. ``hsnm --corner ss --samples 8``: 191.27 mV worst at -40 C
  (sample 7, VS peak 606-617 mV against 430-443 mV before) and 159.68 mV at 85 C (sample 7, VS peak
  625-642 mV against about 350 mV before), both at the start-up peak; met, but 54 and 137 mV
  under CI's 245.13 and 296.74 mV of 40 samples before the change.
- Cost: the start-up peak is higher everywhere, and where VGA settles low (tt, sf, ss) VS stays
  above its settled level for microseconds, because the charge the start-up gave VGA leaves only
  through RGA (tt: twice the settled level 2.5 us after STBY). The wake's VSB - VS swing grows with
  the level VS falls from: down to -146 mV at sf against -18.9 mV worst before, the direction in which VS
  stands above VSB, with no changed bit in any run. MGN3 adds about 0.1 nA of gate current a row on
  STBY in standby, and STBY now drives sixteen 4 um PMOS and sixteen 0.15 um NMOS gates more.

Entry bench: the settled level at ss came from a sweep that had lost the word (bench fault)
-------------------------------------------------------------------------------------------
- Seen: ``entry --corner ss`` in CI stopped with "VS draws current from the bench even at 0 V".
  With the new start-up the same bench printed settle_ns 2.32 ns at ss, but from a settled level
  of 8.3 mV, with node A of the stored 0s at 0.71 V at that point (28 of the 48 checked bits
  wrong in the sweep).
- Cause (bench): at ss and -40 C the sweep's first point fails Newton, gmin and source stepping,
  and ngspice's transient operating point then returns a state with cells flipped or half-way. The
  bench accepted that sweep because an operating point solved afterwards at its zero crossing held
  the word. Also, the DC sweep ignores .ic, and the cells' high nodes were set only there, while
  the low nodes were set to 0.35 V against VS held at 0 V.
- Fix (bench): every storage node is now a node set (high nodes at VDD, low nodes and VS at 0 V,
  which is where the sweep starts), and the sweep itself must hold the word at its zero crossing,
  or the bench stops with the count. That alone did not converge: development decks at ss with
  every node set, or with the sweep started at 0.2 V, or at 0.35 V and run downward, still fell back
  to the transient operating point. The sweep now runs with rshunt = 1e13 (10 Tohm from every node,
  set by ``option`` in the control block and lifted to 1e20 before the transient). At ss the first
  point then converges without stepping and the sweep holds the word. With 1e12 the settled VS came
  out at 216 mV against 299 mV at 1e13, so the shunt's own current moves the cold balance (about
  9 mV low at 1e13 if the error scales with that current); with 1e14 and 1e15 the fallback
  returned; with 1e13 left on through the transient, the run stopped at 151 ns (timestep too small
  at bl0). The transient's operating point keeps its old low-node sets (0.35 V): with 0 V there
  the sf run stopped at 55 ns the same way.
- After: ``entry --corner ss -j 1``: settle_ns 2.97 ns, settled VS 299 mV (VGA 2.2 mV), VS 1.42 times
  its settled level 2.5 us after STBY, peak 570 mV, errors 0. Met.

Input latch: 2.93 nA a latch at D = 0
-------------------------------------
- Seen: a development deck at ff (one inlat, CLK low): 2.93 nA with D = Q = 0, 1.57 nA with
  D = Q = 1; the standby bench's latches drew 19.3 nA for seven.
- Cause: the local second clock inverter and the Q stage's 0.8/0.3 um PMOS and 0.4 um NMOS stack,
  and the single data NMOS in the master and in the slave keeper, which sits off at full Vds when
  D = 0.
- Fix: CLK drives the clocked devices directly (one clock inverter), data NMOS stacked, every
  PMOS that is off in standby at L = 0.5-1 um and 0.15 um wide, Q stage 0.3/0.3 and 2 x 0.15 um.
  1.39 nA at D = 0 and 1.28 nA at D = 1 (ff); CLK to Q into 10 fF at ss, -40 C: 0.46 ns rising,
  0.54 ns falling. The bench's seven latches now draw 9.73 nA.

stbyctl: READY 7.4 ns after the release at ss, with the 3 pF decoupling inside
------------------------------------------------------------------------------
- Seen: ``stbyctl`` at five corners with the decoupling now a 45 x 45 um MIM capacitor in stbyctl
  (3.04 pF, 2025 um2), the bench's VDDP domain on kit devices and STBY_N loaded by the footer and
  the sixteen rows' ground switches (0.9 pF): READY 5.41 (tt), 7.44 (ss), 4.51 (ff), 5.99 (sf),
  5.20 ns (fs) after the release, order_errors 0 at all five. The first cut gave 7.13 ns at ss.
- Cause: at ss VDDP reaches 90% of VDD 6.0 ns after the release (the header's 385 ohm into about
  4 pF, after a 0.9 ns driver chain), and the sense's output VGB then falls slowly, because the
  6 um sense PMOS's own drain loads the weak long NMOS stack that pulls it down. The header gate's
  pull-down, cut from 6 to 4 um for standby, added 0.14 ns.
- Attempt 1 (development copy): READY and RST_N driven from NR through a small inverter instead
  of from the loaded ISO, and the sense PMOS at 8 um so that it trips nearer 90%: 7.20 ns at ss
  (order_errors 0), a release 20 ns into an entry 4.72 ns. Not taken for 0.24 ns.
- Attempt 2: the ramp is a charge of the VDDP capacitance at the header's saturation current
  (about 0.25 V/ns at ss), so the decoupling went from 3.04 pF to 0.60 pF (20 x 20 um). The header
  gate's own table gives the cost: 63 against 59 mV of droop in a 3 ns read at ss, because the
  header's resistance, not the decoupling, sets a long read's droop. With the 7 x 7 um MIM now
  on STBYD (next entry) STBYD's fall became the last input of NR, so its pull-down went to 0.6 um;
  NR's PMOS stack went to 1.2 um, ISO's pull-down to 2 um and the sense PMOS to 4 um (it trips near
  90% with the faster ramp, and its gate tunnels less in standby). ``stbyctl --corner ss,tt,ff,sf,fs``: READY 4.92 (ss), 3.53 (tt), 2.89 (ff), 4.02 (sf),
  3.33 ns (fs) after the release, VDDP at 90% of VDD 3.18 ns after it at ss, VDDP at READY's 10%
  crossing 1.062 V (98% of VDD) at ss, lowest VDDP in the bench's read 1.004 V at ss (1.0085 V
  before), order_errors 0 at all five. Met (the aim of about 5 ns).
- Not done here: the sequencer still starts the release read at READY. Precharge release and
  decode under the header's ramp are the sequencer's, and func's wake_t_ns at ss, -40 C is not
  shown while func stops there (function).

stbyctl and inlat_s: delay MIMs below the model's 7 um side (mim-minimum)
-------------------------------------------------------------------------
- Seen: stbyctl's three entry delays (ISOD, E1, STBYD) and inlat_s's power-up bias (MB, SB) were
  2 x 2 um cap_cmim devices, below the 7 um side that the kit's MIM model is made for, so their
  delay was simulated outside its range.
- Fix in stbyctl: E1's capacitor is dropped, and ISOD and STBYD each get a 7 x 7 um MIM (73.5 fF).
  The delay is set where the driving device is on in standby, so its size costs no off-current:
  ISOD's pull-up 0.15/0.2 um and STBYD's pull-up 0.15/0.3 um set the entry delays, while STBYD's
  0.6 um pull-down keeps its fall at a wake within 1 ns. First try (7 x 7 um with the old long
  pull-ups): STBY 15.4 ns after SLEEPQ at ss and the header not off within the bench, so no entry
  figure. ``stbyctl --corner ss,tt,ff,sf,fs`` after the fix: ISO at 90% to STBY at 10% 3.62 (ss),
  1.80 (tt), 0.95 (ff), 2.42 (sf), 1.41 ns (fs); STBY at 90% to the header gate at 10% 7.33 (ss),
  4.75 (tt), 3.37 ns (ff); order_errors 0 at all five. The header now turns off 15.6 ns after
  SLEEPQ at ss (9.2 ns before); entry is not timed, and a release 20 ns into an entry is benched.
- Fix in inlat_s: no capacitor (next entry).

inlat_s: powers up awake without its MIMs
-----------------------------------------
- Seen: a new power-up deck (``standby_powerup``: VDD from 0 in 10 ns and in 1 us, CLK held low or
  high through 200 ohm, D low, SLEEPQ into stbyctl) with the two 2 x 2 um MIMs removed: with CLK low
  SLEEPQ came up at 0 (awake) in both ramps, powerup_errors 2 at tt, ff, sf and fs, 3 at ss. A
  7 x 7 um MIM on SB instead slows the release (CLK to SLEEPQ falling at ss, -40 C) from 0.55 to
  5.0 ns, and one from Q to VDD to 2.3 ns; the 2 x 2 um pair itself cost 0.45 ns there.
- Cause: with CLK low the slave loop decides the power-up state, and its keeper was gated by Q,
  which carries the output load (about 10 fF). Q lags VDD in the ramp, so the keeper pulls SB up
  and Q settles at 0. A wider Q pull-up (1.0/0.13 um) did not change it.
- Fix: the keeper is gated by an internal inverter QI (0.3/0.13 um PMOS, 0.2 um NMOS stack) that
  carries no load, so QI rises with VDD, the keeper holds SB low and Q comes up 1. The master and
  slave keeper NMOS went from 0.15 to 0.2 um in both latches (a 0.2 um device leaks less than a
  0.15 um one, and these are not on the CLK to Q path). ``standby_powerup --corner
  tt,ss,ff,sf,fs``: powerup_errors 0 at all five. CLK to SLEEPQ at ss, -40 C (10 fF): 0.61 ns
  falling (0.95 ns with the 2 x 2 um MIMs), 0.46 ns rising. inlat_s in standby at ff, 85 C (one
  latch, operating point): 1.44 nA against 1.28 nA before (QI's stack); inlat with D = 0
  1.29 nA against 1.39 nA.
- Note: during the 10 ns ramp READY follows VDD to 0.74-1.01 V while ISO's 150 fF charges, with
  VDDP near zero and the sequencer's clock gated by SLEEPQ; the deck counts READY from 10 ns after
  the ramp.

Standby: control and columns over their lines (periphery-lines)
----------------------------------------------------------------
- Seen: ``standby --corner ff`` meets the row in total (96.44 nA), but control draws 19.01 nA
  against its 6 nA line (the header alone 7.6 nA), columns 7.11 nA against 4 nA and the latches
  10.25 nA against 8.4 nA.
- Cause: an operating point of each cell alone in its standby state (doc/gates/leakage.rst) puts
  7.8 nA in the header, 1.74 nA in its gate's pull-down and 0.3-0.9 nA in each FSM stage's one off
  device; several devices that are on in standby were wide (READY and RST_N pull-downs 0.6 um, the
  header gate's pull-up 2 um, the sense PMOS 6 um) and tunnel through their gates. In the latches
  the 0.15 um NMOS stacks leak more than 0.2 um ones would.
- Attempt 1: READY and RST_N pull-downs 0.2 um, the header gate's pull-up 1 um (next entry), the
  sense PMOS 4 um (with the READY changes above), the latches' master and keeper NMOS 0.2 um and inlat_s's
  QI (power-up). ``standby --corner ff``: 95.30 nA (all 0; checkerboard 93.04, all 1 87.40), array
  60.07, columns 7.11, latches 9.82, control 18.31 nA, VGA 407 mV, no stored bit changed. stbyctl
  alone at ff: 16.69 nA (17.39 nA before). Lines still missed: control by 12.3 nA (the header and
  liftgen, 9.7 nA, are above the line alone), columns by 3.1 nA (cells of the column, not changed
  here), latches by 1.4 nA.

stbyctl: VDDP above VDD at the header's turn-off
-------------------------------------------------
- Seen: ``cases`` with the 0.6 pF decoupling and the header gate's pull-up at 0.5 um: 0 wrong
  bits at tt and ff, but vddp_above_vdd_mv 47.2 at tt and 20.1 at ff, where earlier runs with
  3 pF stayed within 5 mV. A run of the same deck to 545 ns at tt with stbyctl's nodes saved: VDDP
  at 1.14 V while HG rose over 8 ns, then 1.247 V, with XHD_m at 1.35 V, as HG passed about
  0.75 V, and a 0.66 mA pulse from VDD.
- Cause: not isolated. The slow HG edge leaves the header partly on while vddpclr pulls VDDP down,
  and the turn-off then lifts both header nodes; the smaller decoupling shows it more.
- Tried: the pull-up back at 2 um. ``cases --corner tt``: 0 wrong bits, VDDP at most 17.2 mV above
  VDD, wake 7.61 ns; ``cases --corner ff``: the run stopped at 593.7 ns (timestep too small at
  clk), at the second entry's header turn-off. With 3 pF and this tree the tt run stopped at
  25.7 ns (timestep too small at clk).
- Fix: the pull-up at 1 um. ``cases``: 0 wrong bits at tt and ff; VDDP at most 17.2 mV above VDD
  at tt and 20.1 mV at ff (VDD 1.32 V, so 1.340 V in the third sleep); wake 7.61 ns (tt),
  5.01 ns (ff); access 2.78 ns (tt), 2.06 ns (ff). The 17-20 mV above VDD stay, against 5 mV with
  3 pF (vddp-entry-overshoot).

hsnm: a fresh operating point at the settled level lost the word (bench fault)
------------------------------------------------------------------------------
- Seen: ``hsnm --corner ss`` with 40 samples a temperature: sample 31 at -40 C quit with "the
  word is lost at the settled standby level" (VS 339 mV), while 79 runs held the word, the worst
  at 233 mV of hold SNM with VS at 505 mV. The operating point solved again at that level went
  through gmin stepping and came out in another state.
- Then: reading the word from the VS sweep alone failed in 10 of 40 cold samples (the sweep's
  first point had come out of gmin stepping in another state).
- Fix (bench): the word must hold either in the sweep at its zero-current point or in the
  operating point solved there. ``hsnm --corner ss --at temp=-40``, 40 samples: 233.19 mV worst
  (sample 24, VS 514 mV), no run lost.

Entry with mismatch: the array's settled solution comes out in another state (bench, open)
------------------------------------------------------------------------------------------
- Seen: ``entry --corner ss --samples 3``: sample 1's swept operating point fell back to a
  transient operating point that had not finished after 12 minutes; ``entry --corner tt --samples
  2``: in sample 1 both the operating point solved at the settled level and the VS sweep itself
  held node A of every checked cell near VDD (1.02-1.04 V), not the stored words. The nominal runs
  hold the words at all five corners.
- Fix: open. VSB - VS at the entry and the wake is printed at five corners without mismatch
  (case-wake-mismatch stays on the pending list). The array's DC needs the words held through the
  first operating point of the sweep, for example by writing them through the bitlines in a first
  step.

Standby bench: the operating point lost the stored data (bench fault)
---------------------------------------------------------------------
- Seen: with node sets alone, ngspice fell back to gmin stepping and every cell came out
  metastable (A = B = 0.97 V, 94.7 uA in the array); and when the transient then stopped early the
  bench printed i_na = 0.
- Fix: each cell's high node and the latches' slave nodes set by .ic (held only in the transient's
  initial operating point), everything else by node sets; every figure depends on a measure at the
  transient's end, so a short run prints nothing; vs_drift_mv shows whether VS had settled.

stbyctl: READY came up with VDDP at 85% of VDD
----------------------------------------------
- Seen: ``stbyctl``: VDDP at READY's 10% crossing 1.017 V at tt and 1.098 V at ff, under the 90%
  that the wake order asks for (order_errors 1 at tt and ff, 3 at ss).
- Cause: the VDDP sense tripped near 75% of VDD.
- Fix: sense PMOS MSP1 1 -> 6 um (2 fingers), NMOS stack MSN1/MSN2 L 0.13 -> 0.8 um: VDDP at READY
  1.114 V (tt), 1.232 V (ff), 1.034 V (ss); order_errors 0 at tt, ss, ff, sf and fs. Cost: release
  to READY 4.27 -> 5.25 ns at tt and 6.15 -> 7.13 ns at ss, inside the wake_time budget's 10 ns only
  if the read after READY takes under 2.9 ns.

stbyctl bench: READY's own fall counted, and a failed run printed no error
--------------------------------------------------------------------------
- Seen: at ss the entry check counted READY's own falling edge (0.39 V) as an order error; at sf a
  run that failed printed order_errors = 0.
- Fix: the check asks for READY below 10% before STBY leaves 10% and READY low until the release
  (stricter); order_errors is printed only from a run whose measures all ran.

Row controller: the start-up held VS at its trip level while VDDP stayed up
---------------------------------------------------------------------------
- Seen: ``entry`` with the bench's VDDP load at 1 Mohm (VDDP collapsing slowly, as after a real
  entry): SU = NOR(STBY_N, VS) only senses a level, so as leakage pulled VS below the trip SU turned
  the follower back on. At 1.2 us SU sat at 0.37 V (tt), 0.33 (ff), 0.34 (fs), 0.24 (sf), and VS at
  247 / 177 / 185 / 315 mV against settled levels of 147 / 86 / 66 / 279 mV. With the earlier 20 kohm
  load VDDP fell in 40 ns and switched the start-up off for it, which hid the fault.
- Fix: a start-up latch on VDDP: sense X = NOR(VS, DONE), DONE = NOR(STBY_N, X), SU = NOR(STBY_N,
  VS, DONE); SU's PMOS MSP1 L 2 -> 1 um so that SU rises as fast with three devices in its stack
  (with MSP3 added and MSP1 at 2 um, hsnm's peak at ss fell from 157.9 to 12.5 mV). After: SU about
  0 V at the end at every corner; settle_ns 4.13 (ss), 2.68 (tt), 2.02 (ff), 3.32 (sf), 2.29 ns (fs).
- Bench: node sets on su, x and done (and VS, VSB at 0.2 V): without them the fs operating point
  lost the word (VS 0.55 V, every cell near 0.9 V).

Standby bench: three copies took 28 minutes, and node sets alone changed the word
---------------------------------------------------------------------------------
- Seen: the three-copy operating point took 28 minutes. One copy with the word in parameterised
  node sets converges in under a minute but, at ff with RGA at 2550 um, came out through gmin
  stepping with the checkerboard's cells flipped (node A of row 0, cell 1 at VDD).
- Fix (bench): one copy and three sequential runs in one control block; each stored word is an
  .if branch of .ic (the high nodes) and node sets (the low nodes), chosen by alterparam and reset.
  The deck counts changed bits against the word it meant and quits when one differs. One run at ff
  takes about 3 minutes alone on a core and 5.5 minutes beside other jobs.

Header gate: the operating point failed at ss (bench fault)
-----------------------------------------------------------
- Seen: the ss operating point failed and the fallback left the header's middle node at 1.2 V.
- Fix: node sets for stbyctl's standby state; READY moved from 6.15 to 6.20 ns after release.

func: the next cycle's data reached a lifted row (write-data latch opened too early)
------------------------------------------------------------------------------------
- Seen: ``func`` at tt (schematic): 48 wrong bits, all in the three reads of row 3 after 0x0000 was
  written over 0x5555 (read back 0xFFFF); the checkerboard, its inverse, the all-1 word, every
  sleep and release read, and the write on a release edge (not performed) were right.
- Cause (a short whole-macro run with row 3's nodes saved: write 3 0x5555, write 3 0x0000, write 12
  0xFFFF, read 3, read 12): the sequencer made DCAP = !CLK, so the column's write-data latch turned
  transparent at CLK fall, while WDEN, WL and the lift were still on for 1-2 ns (they end one delay
  cell after CLK fall). The bench changes D at CLK fall (legal: D is sampled at the rising edge),
  so the next write's 1s reached the bitlines of the still-lifted row 3, and a lifted row takes a
  1 at once. An R3 race that the plan named for the Q latch and precharge, here on the data latch.
- Fix: DCAP = CLK | WDEN in rtl/seq.sv: the latch stays closed until WDEN has fallen. The same short
  run then keeps row 3 at 0x0000 and reads it back; the whole func run at tt: 0 wrong bits, access 1.98 ns, wake 5.71 ns, read energy 1.17 pJ (function_tt met).

func: the run did not finish, then stopped at the one-cycle sleep (bench)
-------------------------------------------------------------------------
- Seen: at reltol 1e-4 with a forced 50 ps step the run did not finish in 90 minutes (default
  solver and KLU alike); at reltol 1e-3 with a 200 ps largest step it stopped at 1.294 us, 14 ns
  into the one-cycle sleep (timestep too small at CLK, singular matrix at nodes of the collapsing
  VDDP domain), with KLU and with the default solver.
- Fix: KLU, reltol 1e-3, 200 ps largest step and rshunt = 1e12 ohm in func only: the run ends in
  about 31 minutes at tt.

func: a clock toggling a floating VDDP domain (R24)
---------------------------------------------------
- Seen: first whole CI run: func stopped with timestep too small at ff, fs, sf and ss -40 C
  (551 ns to 1.88 us into the run). A review run at ff with VDDP saved showed VDDP left floating
  near 1.3 V after entry and climbing to 1.41 V, above VDD, by the next CLK fall.
- Cause: after entry the header is off, but CLK still reached the sequencer's kit cells on VDDP at
  every edge, and their input capacitance pumped the floating rail.
- Fix: CLK reaches the sequencer through clkgate, an always-on NOR of CLK's complement and SLEEPQ,
  so the sequencer's clock stays low from the entering edge to the release edge. On the release
  edge the gated clock rises one latch delay after CLK, while RST_N is still low, so wr_ok stays 0
  and a write issued on that edge is still not performed, while the read issued on it starts at
  READY as before. vddpclr, a minimum NMOS gated by STBY, empties VDDP in standby.
- Run: ``cases`` (schematic, no samples) at tt: VDDP highest in the three sleeps 1201, 1201 and
  1208 mV (VDD 1200 mV, the highest at the entering edge while the header is still on), VDDP at
  the release 823, 10.5 and 2.7 mV after one, two and three cycles; at ss -40 C: 1081, 1081 and
  1084 mV (VDD 1080 mV), errors 0 at both corners. ``func --corner tt --at temp=25``: VDDP at most
  0.9 mV above VDD in either sleep, 858 mV at each release after one cycle. ``func --corner ff
  --at temp=85``, the corner where the first cut stopped at 551 ns, runs through: errors 0, VDDP at
  most 0.5 mV above VDD, 558 mV at each release (1996 s at one core). ``cases`` at ff and sf,
  with the wire loads: errors 0, VDDP at most 0.7 and 4.7 mV above VDD.

func: the specification's sequence with reads before each sleep did not finish in 30 minutes
-------------------------------------------------------------------------------------------
- Seen: ``func --corner tt --at temp=25`` and ``--corner ff --at temp=85`` (schematic) with 115
  edges (all words read after the long sleep, then the checkerboard and its inverse each written,
  read, kept through a sleep and read again) had not finished after 30 minutes, with the machine's
  eight cores busy. ``cases`` took 5 minutes for 22 edges at tt (about 13 s an edge with the
  operating point taking 1 minute).
- Fix: the reads between each write pass and its sleep go (83 edges). Every word of both patterns
  is still written, kept through a sleep and read on its release, and all words are read after
  the long sleep. ``func --corner tt --at temp=25`` then ran through in 1818 s at one core (errors
  0), still over the 20 minutes aimed at and at the 30 minutes a CI run may take; the bench entry
  allows 45.

func: the run stops at the end of a write at ss, -40 C (open)
-------------------------------------------------------------
- Seen: ``func --corner ss --at temp=-40`` (schematic) with the clock gated: timestep too small,
  trouble with node clk, at 374 ns, and at 354.3 ns once estimated wire loads were added to the
  top level's nets and the sequencer's internal nets (attempt 1). Both times about 4 ns after CLK
  fell in the first or second write of the checkerboard (every bit of the word flips). ``func
  --corner tt --at temp=-40`` stopped the same way 1.4 ns after an entering edge (981 ns). The same
  circuit ran ``cases`` through at ss and tt, and ``func`` at tt and ff.
- Found with a run that saved every node up to the stop (ss, -40 C): at the stop the write
  drivers' output stacks are switching off (ND falling as WDEN falls) and their midpoints o2, o3
  are pushed to -0.40 V by charge injection, the data latches open as DCAP falls and their
  feedback midpoint f1 is bootstrapped to 1.24 V (VDDP 1.04 V), and the precharge starts. The
  default solver stops at the same time point (354.315 ns) as KLU (attempt 2), so the matrix
  solver is not the cause.
- With the configuration's own relative tolerance (1e-4 in place of func's 1e-3, attempt 3) the
  same deck runs past the stop to 380 ns, in three times the CPU time (20 minutes to 380 ns against
  6.5 minutes to 354 ns). The looser tolerance that func took for speed in the first cut steps over
  these charge-injection events and lands where no Newton iteration converges.
- Attempt 4 (circuit): the write driver's output stack is three NMOS in series, so that it leaks
  little in standby with BL at VDD. Only the top one (MNO1) is now gated by ND, and the two below
  it by VDDP. They are on whenever the macro is awake, so o2 and o3 stay at ground through every
  write's turn-off, and they are off in standby (VDDP cleared), where the stack leaks as before.
  ND now drives one gate instead of three. With it, ``func`` at ss -40 C (first 500 ns, reltol
  1e-3, 200 ps largest step) runs past 354 ns and stops at 466.4 ns, 6.4 ns into the seventh
  write of the checkerboard, again with trouble at node clk.
- Attempt 5 (a run saving every node, ``cases`` at tt with a 2 ns largest step, which stopped the
  same way at 373.3 ns, 3.3 ns after CLK fell at the end of the write of 0x0000): at the stop
  the sixteen write-data latches are flipping at once as DCAP falls, with f1 at 1.22 V (VDDP
  1.2 V) and the ZN stack's midpoint z1 at -0.15 V, while many other stacked midpoints sit
  outside the rails. The worst are in the input latches (the clocked stages' midpoints at
  -0.195 V, the master nodes of A2 and A3 at 1.417 V), in clkgate (xi at -0.21 V), in the
  decoder (p1 at 1.28 V) and in rowctl (md at -0.20 V). Each is a real coupling effect, but
  together they leave many nodes that only gmin and rshunt tie down, and clk, which gates most of
  them, is where Newton fails. The same deck with the 200 ps largest step ran past that point.
- Attempt 6 (a run saving every node, ``func --corner ss --at temp=-40`` with 68 edges, 2 ns
  largest step, reltol 1e-3): it stops at 86.1 ns, 6.1 ns into the write of 0x5555 over 0xAAAA
  in row 2, as the lift rises (row 2's VS at 0.92 V, VLIFT 1.00 V). The eight cells taking a 1
  flip together (B 1.20 to 0.60 V), and before the flip their B stood at 1.20 V with VDD at
  1.08 V, raised by the lift's coupling; rowctl's node xp sits at 1.21 V, and stacked midpoints
  of the input latches and stbyctl at -0.23 to -0.30 V. The first 500 ns at reltol 1e-4 stop in
  the same phase of the first write (45.9 ns), and the old 83-edge order with the 200 ps step
  at 466.4 ns, 6.4 ns into the seventh write. The wdrv change thus moved the stop from the write's
  end to the lift of a write of 1s, in the bitcell and rowctl, where the write of a 1 at ss is already open (write_time).
- ``func --corner sf --at temp=-40`` (same deck) stops the same way at 84.8 ns, 4.8 ns into the
  write of row 2.
- Fix: open. The wdrv change stays (no floating midpoint in a write). The remaining nodes are
  spread over the input latches, stbyctl, clkgate, the decoder and rowctl. function, access_time and wake_time stay pending at ss.

func: one run over the 25 minutes a CI run may take
---------------------------------------------------
- Seen: ``func --corner tt --at temp=25`` (83 edges, largest step 200 ps) took 1818 s at one core
  and 2000 s at ff 85 C, and CI runs func seven times.
- Cause: the 200 ps largest step (the default for a 200 ps print step) forced at least 100 steps
  in each 20 ns cycle even where nothing moved, and 16 of the 83 edges read the words after the
  long sleep, which the two patterns do not need.
- Fix: the largest step is 2 ns in func. func keeps the long sleep's release and the read of
  word 0 on it (wake_long_t_ns), and the other fifteen words after the long sleep are read in
  cases (68 edges in func, 37 in cases). Every word of both patterns is still written, kept
  through a sleep and read on its release.
- Run: ``func --corner tt --at temp=25`` (schematic, with the wdrv change above): errors 0,
  access 2.637 ns, wake 6.283 ns, read energy 1.302 pJ, 1289 s of wall time at one core with the
  machine's other cores busy. Against the 83-edge run (2.634 ns, 6.262 ns, 1.354 pJ) the access
  moved 3 ps and the wake 21 ps; the read energy, 3.8% lower, is a mean over a different set of
  reads (the fifteen reads after the long sleep are gone) and includes the wdrv change, so the
  step's own effect on it is not separated.
- ``func --corner fs --at temp=85`` (the same deck, not run before): errors 0, access 2.373 ns,
  wake 5.773 ns, read energy 1.672 pJ, VDDP at most 0.9 mV above VDD, 1439 s with the machine
  loaded, close to the 25 minutes allowed. The slow corners are not measured (the stop above).
- cases with the 2 ns largest step stopped at tt (373.3 ns, above), so it keeps 200 ps:
  ``cases --corner tt --at temp=25``, 37 edges, errors 0, access 2.666 ns, wake 6.432 ns, 748 s.
- cases at the two corners not run before (schematic, 200 ps largest step, no samples):
  ``cases --corner fs --at temp=85`` errors 0, access 2.412 ns, wake 5.555 ns, 842 s;
  ``cases --corner ss --at temp=85`` errors 0, access 4.293 ns, wake 10.14 ns, 767 s.

Wake at ss 85 C from a collapsed VDDP over 10 ns (cases, open)
---------------------------------------------------------------
- Seen: ``cases --corner ss --at temp=85`` (schematic): the read on the release after the
  three-cycle sleep, with VDDP down to 26.6 mV at the release, is valid 10.14 ns after the edge,
  above wake_time's 10 ns. After the one- and two-cycle sleeps (VDDP 852 and 555 mV at the
  release) the release reads take 9.875 and 7.424 ns. func's long-sleep wake at ss has not run through yet (the ss -40 C stop above), so
  the func row has no figure at ss.
- Cause: from a collapsed VDDP the wake is the header's whole ramp, then READY (7.13 ns after
  the release at ss in the stbyctl bench), then a read on a VDDP still short of VDD (R18, R22).
- ``func --corner ss --at temp=85`` (68 edges) agrees: errors 0, access 4.214 ns, the long-sleep
  wake 10.22 ns (wake_time missed), read energy 1.064 pJ, 1374 s.
- Fix: open. READY must come earlier (a VDDP sense near 90% of VDD that is fast at ss), or the
  precharge and decode must start under the header's ramp.

Entry bench: the DC check read a vector from another plot (bench fault)
-----------------------------------------------------------------------
- Seen: ``entry --corner tt,ff`` on the merged design stopped with "vector lost is not available"
  before any transient, so it printed no settle_ns at any corner.
- Cause: the count of lost bits from the DC sweep lived in the sweep's plot, and the operating
  point solved after it made a new current plot, where the count was not seen.
- Fix: the count is kept as a variable before the operating point. ``entry --corner tt,ff``:
  settle_ns 4.15 ns at tt, none at ff (clamp_startup, VGA's time constant), no stored bit lost.

func: the 2 ns largest step stops at tt once the write path is in
-----------------------------------------------------------------
- Seen: ``func --corner tt --at temp=25`` on the merged design (per-row lift source, shunt
  liftgen, MLIFT 8 um) with the 2 ns largest step: timestep too small at node clk at 382.9 ns,
  in a write of the checkerboard. With MLIFT at 40 um the same run stopped at 984.1 ns, 4.1 ns
  into the write of row 14. The deck had run through at tt before the write path was merged.
- Cause: the lift now rises fast from each row's own source, and its coupling pushes the cells'
  B nodes above VDD while the lifted word flips (the stop that func at ss -40 C shows, above).
  A 2 ns step lands past these edges where Newton does not converge.
- Fix: func keeps the 200 ps largest step, as cases does, and its bench entry allows 40 minutes
  (about 30 core-minutes a run, over the 25 that a CI run may take: listed as func-cost).

Entry bench: a transient that stops early made the deck loop (bench fault)
--------------------------------------------------------------------------
- Seen: ``entry`` at ss in CI and at the four crossings: the transient stopped with timestep too
  small at node bl0 (29.8 ns at ss, in row 3's write lift), and the deck then wrote about 400 MB of
  index warnings until the run's 20-minute limit.
- Cause: the search for the first point after 95 ns had no bound, so on a transient that ended
  before 95 ns it ran past the last point for ever.
- Fix: the search stops at the last point. The stop in the write lift itself is the one that func
  shows (function, clamp_startup pending).

Whole CI run of the merged design: hold at ss 85 C and the second deck at ss
---------------------------------------------------------------------------
- Seen: the CI run of 3eed454. ``hsnm`` at ss 85 C: 5 of 40 samples (7, 10, 20, 27, 40) print
  "the word is lost at the settled standby level" and no figure; the other 35 give 284.73 mV worst,
  and -40 C 237.16 mV worst of 40. The same bench had given 270.07 mV worst at 85 C on the
  standby branch, before its last word check and before the write path was merged. ``cases`` at
  ss stops with timestep too small at node clk (523 ns), like func at fs (384 ns), sf (754 ns)
  and ss -40 C (768 ns), all in a write's lift.
- Cause, for hsnm, partly known: in the five samples the settled solution is a collapsed one (VS
  0.75 V, VGA 0.37-0.39 V, both storage nodes near 0.93 V), where a passing sample settles at VS
  0.25 V and VGA 0.05 V. A collapsed row leaks more and lifts VGA, which lifts VS further, so the
  VGA lift feeds a loss back. Whether the held state exists in those samples (a real loss) or the
  sweep took the other branch is not yet told apart. The whole-macro stops are the lift's
  coupling (above).
- Fix: open (hold_snm and cases pending).

hsnm at ss 85 C: the sweep's first point is the cells' metastable point (bench fault)
------------------------------------------------------------------------------------
- Seen: in the five samples above, the VS sweep's first point (VS = 0) already has both storage
  nodes at 0.43 V and 15.7 uA flowing from the bench into VS, so the whole sweep follows the
  collapsed branch. The operating point's direct Newton fails there, gmin stepping drops the node
  sets, and with gmin and source stepping off the transient operating point stops at node bl0.
- Cause: a bench fault. A transient from the stored word (``.ic``, VS held at 0 and at 0.25 V,
  200 ns) keeps the word in sample 7 as in sample 1, so the held state exists at those levels.
- Fix: the sweep starts at 0, 0.05, 0.1, 0.15 or 0.2 V, the first start whose first point holds
  the word with current flowing into VS; the continuation then stays on the held branch. The
  butterflies' plots are taken by name, since the number of sweeps now varies.
- Run: ``hsnm --corner ss --at temp=85 --samples 40`` (schematic): 40 of 40 give a figure, five
  starting at 0.05 V; hold SNM 284.73 mV worst (sample 16), VS settled 208.7-279.3 mV, VGA
  41.4-49.8 mV. hold_snm is met there.

Drawn row: rule misses in the first drawings
--------------------------------------------
- Seen: ``signoff run signoff/bogret_core.toml --only drc,lvs`` on the first drawings of bitcell,
  wldrv and rowcrit: M2.d (the 0.30 um square Metal2 pads under the WL and VSB vias, 0.09 um2 against
  0.144), M3.c1 (the VSB via at the cell edge with the strap ending there), pSD.k (0.30 x 0.60 um
  substrate ties, 0.18 um2 against 0.25), Cnt.b (the tie contacts of two mirrored cells 0.14 um
  apart across their edge) and M2.e (wide VS and VGA tracks 0.22 um from their neighbours).
- Fix: pads of 0.30 x 0.50 um, the VSB and VS straps carried 0.15 um past each edge, ties
  0.30 x 1.00 um, tie contacts 0.30 um in from the edge, wide tracks 0.04 um narrower. Every cell
  is DRC-clean and matches its schematic in LVS since.

Drawn row: a stale layout shorted wldrv in LVS
----------------------------------------------
- Seen: after the track order of wldrv changed, LVS reported WL shorted to IN and ISO, and VDD
  labelled at two places.
- Cause: Magic's ``load CELL -force`` reads the earlier build/layout/CELL.mag, and the script
  painted over it, so the old tracks stayed.
- Fix: every layout script deletes its cell's contents right after loading.

Drawn row: the wordline is twice as slow as on the schematic (rowread)
----------------------------------------------------------------------
- Seen: ``signoff sim signoff/bogret_core.toml rowread --corner ss`` (extracted, no samples): WLIN
  to WL at 50% 0.643 ns against 0.280 ns on the schematic (``--schematic``), over the 0.6 ns that
  the access budget gives the wordline; WLIN to the far bit's sense input stage 1.561 ns (row
  row_read, at most 1.8 ns, met). The far cell's VS rose 63 mV at ss and 122 mV at ff under the
  all-zero read, against 35 mV and 62 mV on the schematic.
- Cause: the first floor plan put wldrv at the far end of rowctl, so WL ran about 105 um of Metal2
  across both cells at 0.22 um from its neighbouring tracks (62 fF of wiring, where row.sp
  estimates 5 fF). VS crossed all of rowctl on one minimum track and then the row on a 0.20 um
  Metal1 rail.
- Fix: wldrv sits between rowctl and the cells, rowctl's WL gates and its ground switch stand at
  its east end, VS and VGA take three-slot tracks, and VS is strapped in Metal4 over the row from
  the shared VS edge of every pair. Same run: WL 0.584 ns, row_read 1.436 ns at ss; far-cell VS
  43 mV at ss and 80 mV at ff (extracted).

Drawn column: the precharge PMOS extracted as a pnp
---------------------------------------------------
- Seen: ``signoff run signoff/bogret_core.toml --only drc,lvs`` on the first hand-drawn prech:
  lvs "pnpmpa: 1 in the layout, 0 in the schematic", and Magic's extraction log "Device pmos does
  not have a compatible substrate node".
- Cause: the well tie was painted as Magic's ``ntap``, which in this tech is the tap of the pnp's
  base and reads back from GDS as a base region, so the PMOS lost its well.
- Fix: well ties are drawn as ``nsd``/``nsc`` and substrate ties as ``psd``/``psc`` in every cell.
  The next run matched (1 device, 3 ports).

Drawn column: P diffusion at the column's edge (NW.c)
-----------------------------------------------------
- Seen: drc on the first sense layout, NW.c (NWell enclosure of P+ Activ 0.31 um) at x = 0.055 um
  in two places, with the P rows starting 0.11 um from the cell's edge.
- Cause: the NWell bands run the cell's full 3.0 um so that abutted columns share one well, but
  each cell is judged alone, where the well ends at its edge.
- Fix: every P diffusion of the column cells lies between x = 0.31 and 2.69 um. In sense this put
  the latch node LB under the bit line's spacing, so LB crosses its row on a Metal1 strap instead of
  Metal2. sense then passed DRC and LVS (16 devices, 7 ports).

Footer: fingers and resistor segments not joined
------------------------------------------------
- Seen: the first footer run: lvs "sg13_lv_nmos: 20 in the layout, 2 in the schematic" and "rhigh:
  34 in the layout, 1 in the schematic", with 68 M1.b errors along the resistor bank's ends.
- Cause: the middle node fm was joined column by column, leaving ten separate nodes, so no two
  fingers were parallel; and Magic placed each resistor segment by its bounding box (which the
  implant layers widen) rather than by its origin, so the Metal1 jumpers missed the end pads.
- Fix: a Metal2 bar joins every fm column, and the segments are placed by their origin
  (``getcell rhigh_segment child 0 0``). The next run passed DRC and LVS (3 devices after merging,
  3 ports).

Whole-macro stops at fs, sf and ss: where they are, and the solver's part (function, attempt 7)
-----------------------------------------------------------------------------------------------
Runs saving every node in the last 8-12 ns before each stop (``signoff sim`` on development
copies of func.sp and cases.sp, schematic, no samples):

- func at fs 85 C (reltol 1e-3, 200 ps largest step): stops at 383.79 ns, 3.8 ns after the
  release edge, while ISO falls (1.03 to 0.32 V in the last step) and READY rises. cases at ss
  -40 C: stops at 522.99 ns, 3 ns after the entering edge, while ISO rises (0.17 to 0.88 V in
  the last two steps) and READY falls. Neither stop is in a write's lift. In both, the steps
  across ISO's edge were at the 200 ps limit, and the step then fell to 2.5e-22 s.
- func at ss and sf -40 C (reltol 1e-4, 0.5 or 2 ns largest step): stops at 67.0 ns (ss, write
  of row 1) and 45.2 ns (sf, write of row 0), and with 0.5 ns at ss at 226.9 ns (row 9). In each,
  the lift has raised VS to 0.76 V, A of the eight cells taking a 1 has stood at 0.54 V (INV2's
  trip) for about 2 ns, and their B, pushed to 1.26-1.30 V (VDD + 0.18-0.22 V) by the lift's
  coupling through N11, falls through 0.6-0.7 V into the regenerative part of the flip. The step
  had grown to 240-440 ps through the slow part of the flip.
- "trouble with node clk" names no place. ngspice names the first node that fails its Newton
  test, and CLK is the first node of the deck that no source fixes (VVDD, VCLK and RCLK come
  first).
- Also seen at every stop: the slave keeper midpoint (xs3_x) of the input latch whose Q rose
  while CLK was high sits 0.25-0.33 V above VDD for nanoseconds, and stacked midpoints in the
  input latches, stbyctl and rowctl sit 0.25-0.31 V below ground. These are charge injected into
  nodes whose two devices are both off. They are real and the junctions bound them.
- Cause: ngspice bounds the local error by charge, and its default charge tolerance (1e-14 C) is
  five times a storage node's whole swing (2 fF x 1 V), so the cells' and the keepers' nodes
  never shorten the step. The step grows through the slow part of a marginal flip (A barely above
  INV2's trip, which is the open write margin at sf and ss, write_time) and through ISO's edge,
  and Newton fails at the next point and at every shorter one.
- Tried, each on the same window:

  =====================================================  =========  ==================
  set-up                                                 corner     result
  =====================================================  =========  ==================
  reltol 1e-4 (the configuration's), 200 ps              cases, ss  past 523 to 530 ns
  reltol 1e-3, chgtol 1e-16, 2 ns                        func, fs   past 384 to 392 ns
  reltol 1e-4, 2 ns                                      func, ss   stops at 67.0 ns
  reltol 1e-4, 0.5 ns                                    func, ss   past 67 to 72 ns
  reltol 1e-4, 0.5 ns, whole run                         func, ss   stops at 226.9 ns
  reltol 1e-4, 0.5 ns, whole run                         func, sf   stops at 45.2 ns
  reltol 1e-4, 2 ns, rowctl's LN pull-down 1 um (not 4)  func, ss   past 67 to 90 ns
  reltol 1e-3, chgtol 1e-16, 2 ns                        func, sf   past 45 to 70 ns
  reltol 1e-4, chgtol 1e-15, 0.5 ns                      func, sf   past 45 to 70 ns
  reltol 1e-3, chgtol 1e-16, 2 ns, whole run             cases, ss  stops at 386.7 ns
  reltol 1e-4, 2 ns, WL drivers on an ideal 1.20 V       func, ss   past 67 to 90 ns
  =====================================================  =========  ==================

  The last row is a development copy only (the wordline drivers' supply from an ideal source at
  VDD + 0.12 V): row 1 writes in 2.89 ns instead of 4.26 ns, and the same set-up that stopped
  at 67.0 ns runs on. Three different changes to the flip (a shorter step, a slower LN, a
  stronger write) each carry the run past this one point, so a window shows little by itself.

  Both sf runs wrote rows 0 and 1 right. A smaller charge tolerance is what carries the flips
  through, and it costs time: the fs window took 19 minutes to 392 ns against 7 minutes to
  384 ns at func's set-up, and the sf runs took 599 (chgtol 1e-16) and 844 (chgtol 1e-15,
  reltol 1e-4) time points for the 20 ns cycle of row 0's write against 176 at func's set-up,
  and 192 and 270 s of CPU time for the first 70 ns against 71 s, so a whole func run would take
  well over an hour. reltol 1e-4 alone took about 3.8 times the CPU time of func's set-up on the
  cases window.
- The slower LN fall moved VS's rise only from 1.4 to 1.1 V/ns and B's peak from 1.28 to 1.26 V,
  and the 0.5 ns step passes the same point without it, so it is not the cause and rowctl is
  unchanged.
- With chgtol 1e-16 the whole cases run at ss stops earlier than in CI (523 ns, at the entry):
  at 386.7 ns, 6.7 ns into the write of 0xFFFF over 0x5555 in row 12, in that write's lift (its
  nodes were not saved). No set-up tried carries ss through. What is left is the circuit: a
  write of a 1 at ss and sf whose A stands at INV2's trip for nanoseconds is close to a
  metastable event, and a larger write margin (write_time, wl-boost) would shorten it.
- Fix: open. The decks keep reltol 1e-3 and the 200 ps largest step, with which tt and ff run
  through; the runs now end 1 ns after the last edge instead of a whole cycle later.
  ``signoff sim signoff/bogret.toml func --corner tt`` on this tree: errors 0, access 2.701 ns,
  wake 8.309 ns, read energy 2.89 pJ (as in CI), 1295 s at one core with the machine loaded,
  12223 accepted time points, 92% of the transient time in device evaluation. The same command
  also ran tt at -40 C and 85 C, which CI does not run: both stop with timestep too small
  (123.9 ns at -40 C, 3.9 ns into the write of row 4; 33.2 ns at 85 C, 3.2 ns after CLK falls in
  the first cycle, the release read).

Whole CI run with the drawn cells extracted: the planted N11 fault no longer reached the cell
--------------------------------------------------------------------------------------------
- Seen: ``.ci/run`` on a clean clone of d98d81a (55 minutes): faults, "n11_ratio2: no item of
  spec:read_snm went from pass to fail".
- Cause: the patch narrowed N11 in cells/bitcell.sch only, while every bench now simulates the
  bitcell's extracted layout.
- Fix: the patch narrows N11's diffusion under its gate in layout/bitcell.tcl to the same
  0.24 um, and the fault's build remakes the layout. ``rsnm --corner ff`` on a patched copy:
  67.08 mV worst of 80 (at least 100), so the fault is caught.

Whole CI run with the drawn cells extracted: the release read at ss (function, wake_time)
----------------------------------------------------------------------------------------
- Seen: the same CI run. func runs through at every corner (it stopped at fs, sf and ss before
  the extraction), with 0 wrong bits at tt, ff and fs, and 8 at sf and ss: the read issued on the
  release after the long sleep returns 0xffff. Read energy 3.344 pJ at tt and access 5.358 ns at
  ss 85 C, both over their limits, against 2.89 pJ and 4.36 ns on the schematic.
- Found with a development copy of func cut to 48 ns, at ss, with the wake's nodes saved: VDDP
  starts to rise 2.5 ns after the release edge and reaches 90% only 9 ns after it, STBY_N (the gate
  of every row's ground stack and of the footer) is at 0.60 V 8 ns after it and at 0.83 V 21 ns
  after it, READY rises 10 ns after the edge, as CLK falls, and VS of the read row is still at
  0.36 V. The release read's WL then rises at 32 ns, in the low half of the cycle, and the
  precharge ends it 1.5 ns later with BL0 down only 130 mV, so every bit reads as 1.
- Cause: the stbyctl bench's VDDP load and STBY_N load are lighter than the macro's with the
  extracted wiring (READY 4.92 ns there). The slow STBY_N comes from its driver in the always-on
  domain against about 0.7 pF of ground-stack gates and wiring.
- Fix: open (function, wake_time). A stronger STBY_N driver and READY timed on the macro's own
  load are the next step.

The release read at ss: STBY_N, READY and ISO (function attempt 8, wake_time attempt 1)
----------------------------------------------------------------------------------------
- Seen: a development copy of func cut to 48 ns (the release read after the long sleep, row 0,
  Q0 and Q1 and the wake's nodes saved), at ss on this tree before any change: STBY_N at 50% 6.23 ns
  and at 90% 26.8 ns after the release edge, VDDP at 90% 6.22 ns, READY 6.95 ns, WL0 9.13 ns. VS of
  row 0 rose from 214 to 447 mV during the wake and was 446 mV at WL, so BL0 fell only to 849 mV
  and Q0 read 1.
- Cause: STBY_N was pulled up by one 1/0.3 um PMOS into 1.36 pF (sixteen extracted rowctl and the
  footer, measured as the charge of a 0 to VDD step at ss; 1.46 pF at tt, 1.57 pF at ff), and the
  stbyctl bench loaded it with 0.9 pF. While VDDP rose ahead of STBY_N, every row's start-up
  (NOR of STBY_N and VS on VDDP) fired again and lifted VS. The read itself then started 2.2 ns
  after READY (1.0 ns through the sequencer to WLEN, 1.2 ns through the decoder and the wordline
  driver), so a correct read would still have ended near 11.5 ns.
- Attempt 8a: a 10/0.3 um pull-up from the header's midpoint: STBY_N at 90% 7.62 ns, VS at WL
  4 mV, Q0 right, READY 7.24 ns, WL0 9.60 ns, Q0 valid between 11 and 12 ns.
- Attempt 8b: READY = not SLEEPQ, so the sequencer issues the release read and the decoder settles
  under the header's ramp, while the wordline drivers (their pull-up cut by ISO) hold WL low until
  ISO falls, and ISO still waits for VDDP good. WL0 8.17 ns, wake 9.83 ns (last crossing of Q0
  and Q1).
- Attempt 8c: STBY_N's pull-up fed from VDD as a two-high 8/0.3 um stack (from the header's midpoint it
  took the header's current: VDDP at 90% 8.51 against 8.16 ns), ISO's pull-down 2 to 4 um: ISO at
  50% 6.30 ns, wake 9.26 ns, but VS 41 mV at WL.
- Fix: the stack at 10/0.3 um and a 1 um NMOS gated by STBY_N in series with the VDDP sense, so
  that VDDP is taken as good only once the rows' ground switches are on (at 0.15 um it moved the
  sense's trip and cost 0.43 ns). Development copy at ss: ISO at 50% 6.68 ns, WL0 7.78 ns, VS
  18 mV at WL, VDDP 0.936 V where ISO crosses 50%, wake 9.40 ns (Q0 and Q1). At sf 7.36 ns (VS
  30 mV at WL), at tt 6.53 ns, at ff 5.73 ns, at ss and 85 C 10.10 ns, the release read right
  in each.
- Whole run: ``signoff sim signoff/bogret.toml func --corner ss -j 1`` (schematic with the drawn
  leaves extracted, 1.08 V, -40 C): errors 0, wake_t_ns 9.395, access_t_ns 5.334, read_e_pj 2.375.
  ``cases --corner ss``: errors 0, wake_t_ns 8.477, access_t_ns 5.414. ``func --corner ff --at
  temp=85``: errors 0, wake_t_ns 5.719, access_t_ns 2.344, VDDP at most 2.2 mV above VDD.
  ``func --corner tt --at temp=25``: errors 0, wake_t_ns 6.518, access_t_ns 3.248, read_e_pj 3.328.
  ``func --corner fs`` (85 C): errors 0, wake_t_ns 6.307, access_t_ns 2.906.
- ``func --corner sf`` (1.08 V, -40 C) stopped at 889.3 ns with timestep too small at node d0,
  9.3 ns into the write of 0x5555 to row 9, after the CI run of the earlier design had run through
  at sf. The release read and the 16 reads before the stop were right (wake 7.35 ns, access
  3.92 ns, taken from the data up to 860 ns). stbyctl does not switch during that write, so the
  new time-step history meets the write of a 1 at sf, whose A stands near INV2's trip
  (write_time, open). Not isolated further.
- Tried and not taken: NR's PMOS stack 1.2 to 2.4 um and STBY's pull-down 0.6 to 1.2 um, 9.45 ns
  in the development copy at ss, since the added gate load made SLEEPQ and the header gate later.
- Cost: ``standby --corner ff`` 94.65 nA, control 20.18 nA against 17.88 nA in CI (the STBY_N
  stack and ISO's pull-down). ``stbyctl --corner tt,ss,ff,sf,fs`` with the macro's loads: order
  errors 0, ISO at 50% 4.28, 6.42, 3.35, 5.17 and 3.88 ns after SLEEPQ. ``standby_powerup`` at the
  five corners: 0 errors; READY now rises with VDD in the 10 ns power-up ramp before the SLEEP
  latch settles (ready_ramp_mv 971 at tt, 1149 at ss), while VDDP stays below 0.04 mV and the sequencer
  it feeds has no supply.
- Still open: VDDP is at 0.936 V (87% of VDD) where ISO releases the wordlines in the
  development copy of func at ss,
  because the release read's own current slows the end of the ramp; the stbyctl bench, whose VDDP
  load is a capacitor matched to the macro's ramp to 50%, shows 1.04 V there.

Drawn column: access time and read energy with the drawn periphery (direction)
------------------------------------------------------------------------------
- Seen: ``cases`` at tt through a development copy of ``signoff/bogret.toml`` that gives prech,
  sense and wdrv their layout keys (their extracted netlists, first stack): 0 errors in 27 reads,
  access_t_ns 3.257, read_e_pj 3.303, wake_t_ns 8.262. The same bench on the schematic at tt:
  2.742 ns, 2.916 pJ, 7.932 ns. The specification's read energy (3 pJ at tt) is taken from func,
  so this is a direction, not the row.
- Cause, in part: the extracted leaves carry their own wiring (prech 1.0, sense 12.4 and wdrv
  21.2 fF a column), while the column's estimated 10 fF bit-line wire, which already counts part
  of the periphery, is still in ``spice/column.sp``. In the first stack the bit line also ran the
  whole 35.75 um of the column (7.15 fF of Metal2 and its coupling).
- Fix so far: colcrit places the write driver upside down, so that the bit line stops at its
  output stage (bit-line wiring 4.18 fF, the column 36.05 um tall). The rerun of cases at tt with
  this wdrv stopped at 26.4 ns with timestep too small at node clk, so it gives no figure yet;
  write1 at tt (nominal) gives t_ns 0.853. The estimated loads at the row and column level were
  then dropped, since the drawn leaves carry them; the CI run of d98d81a gives cases at tt 3.385 pJ
  and func 3.344 pJ (read_energy pending).

func and cases: the cost of a run (func-cost)
---------------------------------------------
- Seen: in the CI run of fc644c0 the spec runs took 352 core-minutes (func 178 in seven runs, the
  longest 26.7 minutes; write1 81, hsnm 37, cases 36, entry 11, rsnm 5.5, standby 3), over the
  240 that CI may take and over the 25 minutes a run may take. The ss run and access_time's ss
  -40 C run are the same simulation, and signoff runs both.
- Measured on the first 200 ns of func at tt (the release read and nine writes), one core each,
  two runs side by side: 219 s at the deck's set-up, 1662 accepted and 297 rejected time points,
  8713 Newton iterations (4.4 a point), 88% of the time in device evaluation, 21 ms an iteration
  for about 3900 transistors. The step is set by the edges, not by the 200 ps largest step.
- Tried, each on that window (wake figure and energy of each of the ten cycles compared):

  ============================================  ======  ===============================================
  set-up                                        time    result
  ============================================  ======  ===============================================
  largest step 1 ns                             200 s   wake 44 ps shorter; 9% is not worth the risk
  vntol 1e-4                                    208 s   3% fewer iterations
  trtol 20                                      131 s   every cycle's energy 1.6% higher
  method=trap                                   133 s   wake +37 ps, energy within 0.4%; ``cases`` at
                                                        ff then stops at 543.0 ns (661.9 ns with gear)
  rowctl's 20-finger switches merged (m=20)     175 s   figures equal to 0.2%; 74 to 32 devices a row
  ============================================  ======  ===============================================

- The merged row controller is the one exact saving (20% of func's device evaluations, 8% of
  write1's). signoff's extraction keeps every finger as a device, and a Magic extraction of the
  project's own with merged fingers (``ext2spice merge conservative``) simulated 1.15 ns slower
  in the wake because its devices lack the kit's extracted-layout switch (pre_layout=0) that
  signoff's netlist carries. It was not taken: every bench keeps signoff's extraction.
- write1 takes 27-30 s a run at tt and ss (5 s reading the netlist, 6 s operating point, 14 s of
  transient at the 20 ps largest step); a 50 ps largest step made no difference.
- Fix: open (func-cost). Gear stays, and what is left is the design's device count (the rows'
  ground switches alone are 640 of func's transistors as extracted).

Read energy and access time: where they went (read_energy and access_time, attempt 1)
-------------------------------------------------------------------------------------
- Seen: a development copy of func cut to nine edges (release read, six reads, one write) with a
  zero-volt source in the supply of every block (``signoff sim`` on a scratch configuration, drawn
  leaves extracted, no samples). At tt each read took 3.35-3.40 pJ: the WL drivers and rows on
  VDDP 1.68-1.83 pJ, the sequencer 0.67-0.70 pJ, the sense stages and Q loads 0.36-0.37 pJ,
  precharge 0.27-0.31 pJ, the decoder 0.05-0.12 pJ, the input latches 0.07-0.13 pJ, the write
  drivers 0.08-0.14 pJ. While WL was high the array's VDDP drew 145-147 uA, the read assist's
  0.55/0.4 um pull-down against the WL driver, for the whole high phase (8.3 ns).
- Seen at ss, -40 C (same copy): CLK to WLEN 2.50 ns (three delay cells, the last only to let the
  decode settle, which it had 1.5 ns earlier), WLEN to WL 1.0 ns, WL to BL at 50% 0.77 ns, BL to
  the sense trip 0.19 ns, sense trip to the last Q 0.83 ns, last Q 5.31-5.35 ns. QLE, driven by a
  NOR3 of drive 1, rose over 2 ns, so the Q latch followed the sense stage late for both 0 and 1.
- Fix (rtl/seq.sv): a read's WL is a pulse from ``a`` (clk_d already waits for the address
  latches and the predecode), ended by a chain of seven delay cells that covers the slow cell at
  ss with about 1.3 ns to spare; the Q latch closes one stage before WLEN falls; precharge is
  released a stage early; QLE has a buf_2. The read on a release edge keeps the whole high phase,
  since its rows' sources are still coming down from the clamp (a first pulsed version read
  0xffff there at tt).
- A first chain of four delay cells was too short at ss: the latch closed 0.2 ns before the sense
  stage tripped and every read returned 0xffff. A buf_4 on QLE and on PRE_N made the cut func at
  ss take 8.4 minutes for 70 ns against 1.5 minutes before; with a buf_2 on QLE alone it takes
  1.8 minutes.
- The resynthesis also moved LIFT from an AND3 to a NOR2 of drive 1 against sixteen rows' gates:
  at ss 85 C LIFT rose only 0.4 V in 7 ns, liftgen drew nothing and the written word read back as
  0x0000. LIFT is now the AND3 it had before, instantiated in rtl/seq.sv.
- With that AND3 the next resynthesis put an inverter on CLK for DCAP, and the cut func at ss
  85 C stopped at 20.0 ns (timestep too small, trouble with node clk), where the release edge
  drives CLK into the still unpowered sequencer. The same stop was seen once with QLE unbuffered.
  DCAP's OR2 is instantiated, so CLK drives the same three gates as before the change.
- Result on the cut func (development runs of the version with QLE's buf_2 and the NOR2 on LIFT,
  no samples): at tt 0 wrong bits, 2.53-3.29 pJ a read and 2.72 pJ over its six reads, the array's
  VDDP 0.56-0.98 pJ and the sequencer 1.02-1.04 pJ a read (its ten delay cells now toggle in
  every access); last Q at ss -40 C 4.62 ns (run cut to 70 ns) and at ss 85 C 4.78-4.86 ns. The
  final netlist (AND3 on LIFT, OR2 on DCAP) still needs its own func runs at tt and ss.


The merged wake: the rows' GN hold gates slowed STBY (wake_time attempt 2)
-------------------------------------------------------------------------
- Seen: ``signoff run signoff/bogret.toml`` on the merge of the new wake path, the new rowctl and
  the read pulse (e0ad6fd): the read on the release after the long sleep read 0xffff at ss (-40
  and 85 C) and sf, though each change alone had read it right; tt woke in 10.61 ns. A development
  copy of func cut to 48 ns at ss: STBY at 50% 8.35 ns after the release edge, STBY_N 12.13 ns,
  ISO 14.56 ns, WL 23.56 ns. The same copy with the earlier rowctl: STBY 1.71, ISO 6.71, WL 7.85
  ns, the read right in 9.50 ns.
- Cause: rowctl now holds GN low in standby through a 4 um PMOS (gate STBY, source VDDP) in every
  row. At a wake VDDP ramps while STBY falls, and those sixteen gates couple the ramp back onto
  STBY, whose pull-down was a 0.6 um stack.
- Fix: STBY's pull-down stack 2 x 4.8 um (off in standby). Cut func copies: at ss STBY 2.35 ns,
  ISO 7.21, WL 8.41 ns, the read right, wake 10.17 ns; at ss 85 C 10.94 ns; at sf 7.96 ns (2.4 um
  gave 10.44 ns at ss). wake_time stays missed at ss: against the earlier rowctl, STBY_N and
  VDDP's ramp still come about 0.6 ns later.

Whole CI run of 2b74f52: func at ff stops after the STBY change (function)
--------------------------------------------------------------------------
- Seen: ``.ci/run`` on a clean clone of 2b74f52: func at ff stops with timestep too small at node
  clk at 1022.0 ns, 2 ns after the CLK edge that enters the second sleep. Every other func run and
  all three cases runs went through with 0 wrong bits. In the full run of e0ad6fd (before STBY's
  pull-down grew to 4.8 um) func at ff ran through with 0 wrong bits.
- Cause: not isolated. The stop is at an entry, where the stronger STBY edge now lands, like the
  earlier stops at node clk (R24); the nodes were not saved.
- Fix: open (function). The pending row for function had been dropped before this run on the
  full run's evidence and was put back after it.

Entry in the whole macro at ff: VDDP is cleared before the start-up's sense trips (clamp_startup)
-------------------------------------------------------------------------------------------------
- Seen: a development run of the whole macro at ff, 1.32 V, 85 C (schematic, checkerboard stored,
  entry from an active state with one CLK edge at SLEEP = 1, CLK then stopped low, pins driven by
  kit buffers). VS of every row reaches 483 mV, 86% of its settled 559 mV, 11 ns after the CLK
  edge, falls back to 304 mV by 1 us while VGA charges through its resistor (125 mV at 1 us), and
  reaches 90% of its settled level 32.6 us after the edge. The stored word is kept.
- Cause: in the macro, stbyctl turns the header off and vddpclr clears VDDP while STBY_N, which
  carries the rows' and the footer's gates, is still falling, so at ff the start-up's pull-up
  (driven from VDDP) stops before its sense trips. With the VDDP clear removed from the macro, the
  start-up peak rises from 483 to 617 mV.
- Why the entry bench did not show it: its controls come from ideal sources through 1 kohm and
  its VDDP is not cleared, and settle_ns is counted from STBY rising to the first crossing of 90%
  of the settled level, which at ff is the start-up peak (740 mV). With vddpclr added on its VDDP
  it still prints 2.11 ns, although VS is back at 88% of its settled level 2.5 us after STBY.
- Fix: open (clamp-startup-macro). The README's clamp_startup row states where its figures come
  from.

Standby with the other inputs held high: the input latches drove the cleared VDDP domain (standby_current)
-------------------------------------------------------------------------------------------------------------
- Seen: development runs of the whole macro asleep at ff, 1.32 V, 85 C on the schematic (all-0 word,
  CLK low, the standby bench of that time with 100 ohm drivers and the latches set to the held
  level): 102.40 nA with every other input at 0 and 105.85 nA with them at VDD (array 61.40,
  columns 7.11, latches 9.86 / 13.32, control 24.03 / 24.03 nA). The standby bench had held every
  input but SLEEP at 0, and the row had been judged on the extracted drawn leaves (99.07 nA).
- Cause: a latch holding a high input keeps its output high into the decoder's and the
  sequencer's input gates while VDDP is cleared, and those NMOS gates tunnel to their grounded
  channels (0.3 nA a NAND2 input, about 0.65 nA an address latch). The rest is gate current of
  devices that are on in standby (rowctl's LN pull-ups, 95 pA each into WL and LIFT, and the rows'
  4 um GN hold PMOS, 46 pA each into STBY) and the off stacks of stbyctl's wake drivers (STBY's
  2 x 4.8 um pull-down 2.7 nA, ISO's and the header gate's 2 x 4 um pull-downs 1.74 nA each).
- Bench: the standby bench now runs the three words with the other inputs at 0 and at VDD, pins
  from kit buffers, and signoff/bogret_schematic.toml runs it on the schematic. Its first version
  held CLK at the inputs' level too (CLK high in the three cases at VDD); a development run showed
  CLK at 1.32 V in the operating point, and CLK now stays low.
- Attempt 1: the six input latches' outputs held at 0 by STBY (NOR output stage, so the cleared
  domain sees no high gate), rowctl's LN pull-ups 0.3 and 0.5 um (were 1 um), READY's and RST_N's
  pull-ups 0.3 um (were 0.6 um). Development runs, schematic, all 0: 99.76 nA (inputs 0) and
  100.85 nA (inputs VDD), latches 9.42 / 10.51 nA. Wake at ss in a copy of func cut after the first
  read: 10.14 ns (10.16 ns before). Still over with the inputs at VDD.
- Attempt 2: ISO's and the header gate's pull-down stacks returned to VGA (about 0.4 V in standby
  at ff, so the off stacks see a negative Vgs). The cut func at ss woke in 12.82 ns: at the wake the
  rows' sources discharge into VGA as STBY_N rises, VGA reached 410 mV, and HG and ISO could not
  fall below it (VDDP at 90% 13.3 ns after the edge, against 9.3 ns). Over a tenth worse on
  wake_time, so left out.
- Attempt 3: the rows' GN hold PMOS 1 um (was 4 um in two fingers), which couples a quarter of
  VDDP's ramp onto STBY, and STBY's pull-down 2 x 2.4 um (was 4.8 um): all 0 at 97.57 / 98.66 nA,
  wake 10.34 ns at ss (cut func). With STBY's pull-down at 2 x 1.2 um the wake took 12.09 ns.
- Attempt 3 stopped the entry bench at sf (timestep too small at node bl0, 55 ns, in standby);
  with the GN hold PMOS at 2 um in one finger the bench runs through (2.32 ns at sf), and the cut
  func woke in 10.35 ns, as with 1 um.
- Fix: attempt 1 and attempt 3 with the GN hold PMOS at 2 um, and ISO's and the header gate's
  pull-downs 2 x 2.5 um (were 2 x 4 um; with 1 um GN hold PMOS the cut func woke in 10.54 and
  10.42 ns with each alone, 10.62 ns with both). On this design the cut func wakes in 10.64 ns at
  ss, -40 C and 11.27 ns at ss, 85 C (10.16 and 10.93 ns in CI of 2b74f52 before the change), both
  right. ``signoff sim signoff/bogret_schematic.toml standby --corner ff`` on this design: i_na
  97.34 nA (all 0, other inputs at VDD; array 59.39, columns 7.11, latches 10.51, control 20.33 nA,
  VGA 396 mV); checkerboard 91.93 / 93.02, all 0 96.25 / 97.34, all 1 87.89 / 88.98 nA (inputs 0 /
  VDD). ``signoff sim signoff/bogret.toml standby --corner ff`` (drawn leaves extracted): 94.43 nA
  (array 57.95, columns 6.23, latches 10.51, control 19.75 nA). Each case took about 2 minutes;
  on the design before the change one case of the same deck ran for over an hour without ending,
  and was stopped. ``signoff run signoff/bogret_core.toml``: SIGNOFF PASS (row_read 1.421 ns at
  ss). The entry bench at five corners: 2.02 (tt) to 2.98 ns (ss), no changed bit. Met.

CI of 55996c6: func ran out of its 55 minutes at every corner (func-cost)
--------------------------------------------------------------------------
- Seen: ``.ci/run`` on a clean clone of 55996c6 (empty HOME, 8 cores, 2026-12-26): pytest passed
  (48 tests); in ``signoff run signoff/bogret.toml`` all seven func runs were still running at 52
  minutes and were ended by the bench's 55-minute limit, with no func.dat. In CI of 2b74f52 they
  had taken about 30 minutes. The run was stopped by hand at 57 minutes, during write1, before
  cases, bogret_core and bogret_schematic, so this commit has no complete CI record.
- On the same machine that day, copies of func cut to 300 and 400 ns at tt were run side by side
  for the design before the standby change and for this one, four runs side by side: 1206 and
  1392 s (before) against 1190 and 1353 s (this design) for 300 and 400 ns. At about 1.6 s a
  nanosecond after the first 300 ns, the whole 1361 ns takes about 50 minutes with four runs side
  by side, and more with seven, so the earlier design would also have run out of its 55 minutes
  that day. The release read after the long sleep was right in both (wake at tt 7.18 ns against
  7.06 ns).
- Cause: the transient runs about half as fast as in CI of 2b74f52 on this day's machine (2.0 GHz
  Xeon); func was already over a CI run's 25 minutes there (func-cost). Not a change of this commit.
- Fix: open (func-cost). A longer limit would not help, since CI as a whole would then pass the
  two hours after which it is killed.

CI of b7a1762 failed after 115 minutes: func's cost (func-cost)
---------------------------------------------------------------
- Seen: the CI run of b7a1762 (the standby change and three commits of documents) failed after
  115 minutes (exit 2). ``signoff run`` of bogret_core and bogret_schematic ended SIGNOFF PASS;
  the part of its output on record does not show bogret.toml's items, and the run before it
  (55996c6) had every func run end at the 55-minute limit.
- Measured: a copy of func cut to 101 ns at tt (three runs side by side, this machine,
  2026-12-26): 216 s, 5023 Newton iterations over 905 accepted steps, 188 s of it in loading
  the matrix (the model evaluations): 37 ms an iteration for 4053 transistors. A 19 ns stretch
  with nothing switching takes 2.75 iterations a step; the active cycles take about 5.5, and
  their steps (mostly 30 to 100 ps) are set by the truncation error, not by the 200 ps largest
  step. rowctl's extraction holds 76 transistors (34 in the schematic; its two 40 um switches are
  20 fingers each) and the footer's 40 (2): 1256 of the 4053 model evaluations an iteration.
- Numerical set-ups on the same window (merged netlist where named; several runs side by side):

  ==========================================  ==========  ==================================
  set-up                                      iterations  result
  ==========================================  ==========  ==================================
  as committed (gear, trtol 7, 200 ps)        5023        release read's last Q 7.126 ns
  abstol 1e-10 or 1e-11, vntol 1e-5, itl4 20  4890-5023   no gain
  gear, 500 ps largest step                   4665        7.096 ns
  trap                                        3756        7.181 ns
  trap, trtol 10, 500 ps or 1 ns              \-          timestep too small at 11.6, 22.7 ns
  trtol 10                                    4315        7.163 ns
  merged (m), trtol 10                        4343        7.201 ns
  merged (m), chgtol 1e-13                    3366        7.087 ns; write cycles' energy
                                                          1.6 to 2.6% higher
  ==========================================  ==========  ==================================

- The kit's ng for the merged fingers: DC currents equal to the fingers', but at 1 MHz the drain
  admittance of rowctl's 20-finger switch came out at 58% of theirs (the model takes another
  junction and overlap geometry with ng), and the window's release read 92 ps earlier, its
  first cycle's energy 6% lower. Not used.
- Fix 1: flow/merge_fingers.py writes equal fingers as one device with m (exact: equal to 1e-6 in
  DC and at 1 MHz in tests/test_merge_fingers.py; the window's read 7.123 against 7.126 ns):
  rowctl 37 devices, the footer 4, the macro 3393 model evaluations an iteration, 14% less time
  an iteration at ss.
- Attempt (merged, trtol 10; development runs of the whole func, six side by side): tt 41.6,
  ss -40 C 42.1, ss 85 C 38.0, fs 43.8 minutes, 0 wrong bits at each; sf stopped with timestep
  too small at node clk at 1011.4 ns, 1.4 ns after the CLK fall that ends the write of row 15
  (the drawn row) and sets the inputs for the second sleep, the place where ff stopped in CI of
  2b74f52 (1022.0 ns). ff ran through with 0 wrong bits (about 52 minutes, ten runs side by
  side). Still over the 25 minutes of a CI run, and close to the 55-minute limit on a machine
  running eight.
- Attempt (merged, chgtol 1e-13, the same whole runs): func and cases at ff stopped with timestep
  too small at node clk at 30.6 ns, in the first write, and func at fs at 353.0 ns. Left out.
- cases at trtol 10 (merged, development runs): tt ran through with 0 wrong bits, but ss stopped
  with timestep too small at node clk at 371.7 ns (1.7 ns after the CLK fall that ends the write
  of 0x0000) and ff at 661.8 ns (1.8 ns after the edge that enters the three-cycle sleep). At
  trtol 7 with the merged netlists it ran through at tt, ss and ff with 0 wrong bits (wake 6.94,
  9.71, 6.41 ns; 26 to 28 minutes a run, nine side by side), so cases keeps trtol 7.
- Fix 2: trtol 10 in func alone, with the figures above (development runs of 80ce789): tt
  access 2.812 ns, wake 7.22 ns, read energy 2.592 pJ; ss -40 C 4.609 and 10.66 ns; ss 85 C 4.608
  and 11.28 ns; ff 2.036 and 6.40 ns; fs 2.492 and 7.01 ns. func-cost stays open.

Entry bench: the merged fingers stop its transient at ss and sf
----------------------------------------------------------------
- Seen: ``entry`` with rowctl's and the footer's fingers merged (80ce789, development runs): timestep
  too small at node bl0 at 153.1 ns at ss and 55.3 ns at sf, in standby; tt, ff and fs ran through.
  The same deck had run through at the five corners on the fingers apart (55996c6), and the sf
  stop is the one that the GN hold change met before (standby row, attempt 3).
- Cause: not isolated. The merge is exact in the devices (tests/test_merge_fingers.py), but the
  matrix and the step sequence differ, and the deck's transient had been close to this stop.
- Tried at sf: a 2 ns largest step (5 ns before), trtol 10, and transient shunts of 1e12 and 1e14
  ohm (1e20 before) each ran through; 1e16 ohm stopped in the same place. At ss 1e14 and 1e16
  ohm ran through.
- Fix: the 2 ns largest step (benches/entry_gen.py), the one that changes no element and only
  shortens steps. settle_ns at tt 2.040, ss 2.922, ff 2.205, sf 2.278, fs 2.151 ns, no changed
  bit (development runs of the deck on 80ce789's netlists).
