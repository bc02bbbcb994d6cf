Design review table
===================

Each fault found in the plan (R1-R14) and each case of the second review (C1-C4), with the test or
run that shows it and its status on this commit. "Run" names the bench and corner; every figure is
schematic (no block is drawn yet). Where a status says "open", the item is also a row of
signoff/pending.

Faults of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - fault (short)
     - fix in the design
     - shown by / status
   * - R1
     - write of a 1 cannot work with one source node for both inverters
     - split sources: VS (N11) and VSB (N12) per row; the lift raises VS to VLIFT = VDDP (liftgen's
       PMOS switch: no follower reaches V_T2 + 3 sigma at ss, doc/failures.rst); the zeros are
       written by N13 over the weak P11; the lift starts with WL and VS is grounded before WL falls
       (sequencer order)
     - write1 (schematic, 2 samples a corner): 1.95 ns worst at tt; at ss and sf the 1 is not written (A stalls at VDD - Vtn, 0.46-0.54 V, below INV2's trip, 0.50-0.57 V); the write-margin gate (doc/gates/wmargin.rst, 40 samples) agrees and shows the written-0 margin gone at ff (-8 mV). **Open**: the plan's margin VLIFT - V_T2 was the wrong one; a write assist on INV2's pull-up supply is in development (write_time pending)
   * - R2
     - the lift is data-dependent (written-0 columns draw current from VS)
     - shared low-impedance VLIFT: 32 um PMOS switch from VDDP, on only in a write, through the row's
       8 um lift PMOS
     - write1 prints droop_mv: 54-57 mV at tt (VLIFT at least 1028 mV) with fifteen written 0s; shown at tt, the other corners print in CI's write1 runs
   * - R3
     - phase races (WL before decode, precharge before the Q latch closes, VS after WL)
     - sequencer orders each phase (rtl/seq.sv); iso gates on every VDDP signal into the
       always-on side
     - func (tt, schematic) reads the neighbour rows 6 and 8 after writing row 7, and every word
       after each pattern: 0 wrong bits at tt. It found one more race of this kind: the write-data
       latch opened at CLK fall while WDEN still drove the lifted row, so the next write's data
       reached it; DCAP = CLK | WDEN now keeps it closed until WDEN falls (doc/failures.rst). The
       reads of 0 then 1 in one column at ff print in CI's func run at ff
   * - R4
     - read disturb (weak N11, VS rising under sixteen read currents)
     - N11/N13 = 3 (0.45/0.15 um), INV2 asymmetric (N12 wide, P12 long); ground stack sized for
       sixteen read currents
     - rsnm at ff, -40 and 85 C, 40 samples, with the row's ground stack carrying sixteen read-0 currents: 120.5 mV worst after N11 was widened (88 mV before, doc/failures.rst), 134.5 mV in the first whole CI run; VS under the all-zero read is about 42 mV, not the plan's 20 mV (read SNM met with it in the deck); func reads an all-zero word (row 3). Met on the schematic
   * - R5
     - one header cannot be both small and strong
     - two stacked PMOS 40/0.3 um (8 fingers each), VDDP decoupling 3 pF behind the header
     - header gate (doc/gates/header.rst): 8.5 nA off at ff 85 C (channel and gate), 385 ohm at ss, read droop 74 mV (3 ns read) and 147 mV (1 ns read) with 3 pF; READY 6.2 ns after release at ss. **Open**: the 3 pF is not in the macro yet (pending vddp-decoupling), and the header's 8.5 nA is above its 8 nA line
   * - R6
     - the clamp level has three values (settled, start-up peak, lift)
     - start-up ends on a sensed level (SU = NOR(STBY_N, VS), trip near the NMOS threshold); clamp of
       two stacked minimum NMOS with both gates on VS (doc/failures.rst)
     - entry prints peak, settled and end VS at every corner (ss 495 / 295 mV, tt 423 / 147, ff 329 / 86, sf 480 / 279, fs 353 / 66); the start-up now latches off (DONE) once it senses the level, so it cannot hold VS at its trip (doc/failures.rst); clamp_startup 2.0-4.1 ns, met at every corner. hsnm takes the settled level from its own standby solution; its peak case (VDDP forced off in 10 ns) is the mildest one, so the peak is **open** (pending hsnm-peak)
   * - R7
     - a running clock in standby costs microamperes
     - standby specified and benched with CLK stopped low after the entering edge
     - standby bench runs with CLK low after the entering edge; the running-clock figure for the datasheet is not made yet (pending datasheet)
   * - R8
     - the standby state had two owners
     - one always-on FSM in stbyctl; READY = VDDP good and awake; the sequencer is held in reset
       while READY is low; inlat_s powers up asleep
     - func starts from a supply ramp from 0 V with SLEEP high (the macro comes up asleep) at every corner it runs; the stbyctl bench starts one instance from the settled standby state (VDDP collapsed) and checks the wake order at tt, ss, ff, sf and fs: order_errors 0 at all five
   * - R9
     - a write on the release edge was dropped silently
     - the release cycle serves a read or nothing; a write on it leaves the word unchanged (said in
       the datasheet's operation table)
     - func (tt) issues a write of 0x0F0F to row 5 on a release edge after a one-cycle sleep and reads 0x5555 back (word unchanged): shown at tt. The datasheet's operation table is not written yet (pending datasheet)
   * - R10
     - the array line is below the PMOS floor
     - leakage gate (doc/gates/leakage.rst): P11 and P12 at L = 0.5 um cut the off PMOS from 0.70 to
       0.12 nA a cell at ff 85 C; decision: no separate VDDA rail (numbers in
       doc/gates/leakage.rst, "Standby budget")
     - standby bench at ff: array 186-199 nA against its 55 nA line; the estimate behind the no-VDDA decision used the wrong off-state for the cell's NMOS (doc/gates/leakage.rst). **Open** (standby_current pending): a tracking clamp or the VDDA rail
   * - R11
     - the row's ground switch and always-on gates were out of the budget
     - NMOS stacks at minimum L for the ground, lift and join devices; VS solved with every device
       on the node; row control from shared always-on drivers
     - entry prints VS settled at every corner (ss 295, tt 147, ff 86, sf 279, fs 66 mV); standby prints VS (85.5 mV at ff) and the split by block, rowctl inside the array's share. Each row's 40 um ground stack leaks 10-13 nA out of VS at ff, which holds VS low: **open** with standby_current
   * - R12
     - always-on state elements and bitline stacks exceed their lines
     - hand-made stacked latches (inlat, inlat_s) for SLEEP, EN, WE and A; isolation as keepers
       (isokeep) with no static current
     - standby split at ff (all 1s): input latches 19.3 nA (2.9 nA each), control 21.7 nA (stbyctl 20.4, of it the header 7.6), columns 6.3 nA; the always-on logic line was 13 nA: **open** with standby_current
   * - R13
     - CI cannot hold ten whole-macro decks; settled standby is out of a transient's reach
     - access, wake and read energy are figures of the one func run; standby from a DC solution with
       node sets, confirmed by a 120 ns transient
     - access, wake and read energy come from the one func run at each corner (88 edges); func uses KLU, reltol 1e-3 and a 200 ps largest step (the 50 ps step at 1e-4 did not finish in 90 minutes); standby prints both DC and transient currents (247.0 and 246.5 nA at ff). CI's wall time is in the README
   * - R14
     - a long NMOS leaks more, and gates leak
     - NMOS at minimum L (stacked where off in standby), PMOS long; no MOS capacitor on an always-on
       net; the leakage gate's table has L, W and gate-area rows for both types
     - leakage gate (doc/gates/leakage.rst) with L, W, stack, lifted-source and gate-area rows for both device types; NMOS at minimum L in every off stack, PMOS long (cell pull-ups 0.5 um, latch PMOS long); no MOS capacitor on an always-on net (stbyctl's delay capacitors are MIM)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - case (short)
     - what was done
     - shown by / status
   * - C1
     - func's sleeps are too short for VDDP to collapse, so its wake is measured on a charged rail
     - not built: func's first release follows a power-up from 0 V (VDDP never up) but carries no read; the stbyctl bench wakes from the settled standby solution with VDDP collapsed and checks the wake order at five corners
     - **still open (listed)**: pending case-long-sleep-wake
   * - C2
     - a wake can ground VSB ahead of VS and put a stored 0 into the write-lift state
     - one VS-VSB join device gated by the always-on LN: on in standby, in the wake and in every
       cycle but the row's own lift, so the two nodes fall together (doc/failures.rst)
     - **fixed** at nominal: the entry bench prints vsb_vs_min_mv and vsb_vs_max_mv at every corner (ss -30 / +141 mV, word kept), and func sleeps with an all-0 word (row 3) and an all-1 word (row 12); with mismatch **still open (listed)**: pending case-wake-mismatch
   * - C3
     - a release edge during standby entry has no defined path
     - stbyctl's entering state is self-timed and short: STBY to header off takes 2.4-4.4 ns
       (stbyctl bench, ff to ss), so a release edge one cycle later finds it asleep; the rows'
       start-up runs in rowctl (settled in 2.0-4.1 ns, entry bench), and a wake 30 ns into an entry,
       with VS still near its start-up peak, keeps the word at every corner (entry bench). The stbyctl bench releases 20, 40 and 60 ns into an entry; func has one-,
       two- and three-cycle sleeps, each released by a read
     - **already handled**: order_errors 0 at five corners, READY 3.8 ns (tt) and 5.6 ns (ss)
       after a release 20 ns into the entry; the wake read at ss is listed with wake_time
   * - C4
     - standby current measured with a checkerboard only, while leakage depends on the data
     - the standby bench holds three copies of the macro (checkerboard, all 0, all 1) and prints the
       highest as i_na, with each pattern's figure
     - **fixed**: standby at ff, checkerboard 239.9, all 0 234.2, all 1 246.5 nA (i_na = 246.5 nA, unmet: standby_current pending)
