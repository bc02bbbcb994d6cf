Design review table
===================

Each fault found in the plan (R1-R14), in the review of the first cut (R15-R24), in this round's
runs (R25), and each case of the second review (C1-C4), with the test or run that shows it and its
status on this commit. Figures come from the schematics with the drawn leaves simulated from
their extracted layouts, unless a row says schematic. "dev" marks a ``signoff sim`` run on a
development tree; "CI" marks the whole ``signoff run`` of ``.ci/run``, and "full run" the same
command on the working tree. Where a status says open, the item is also a row of signoff/pending.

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
     - split sources VS (N11) and VSB (N12) per row; the lift raises VS, the zeros are written by
       N13 over the weak P11; the lift starts with WL and VS is grounded before WL falls
     - write1 at five corners, 40 samples (CI): met at tt, ff, fs; **open** at ss and sf (R15)
   * - R2
     - the lift is data-dependent (written-0 columns draw current from VS)
     - shunt liftgen (2 um PMOS source into a 20 um replica diode) on the shared VLIFT, plus each
       row's own 5 um lift source MLS from VDDP; MLIFT (8 um) clamps VS to VLIFT
     - write1 prints VLIFT and its droop: vlift 595-678 mV, droop 56-109 mV over five corners,
       40 samples (dev, MLIFT 40 um); with MLIFT 8 um 63-93 mV at ff, fs, tt (8 samples, dev)
   * - R3
     - phase races (WL before decode, precharge before the Q latch closes, VS after WL)
     - sequencer orders each phase; DCAP = CLK | WDEN keeps the data latch closed while a lifted
       row is driven
     - cases reads the neighbour rows after a write and 0 then 1 in every column: 0 wrong bits at
       tt and ff (CI); at ss the run stops (cases pending)
   * - R4
     - read disturb (weak N11, VS rising under sixteen read currents)
     - N11 0.45 um against N13 0.45/0.5 um, INV2 asymmetric; read assist (R20)
     - rsnm at ff, both temperatures, 40 samples, with the row switch and the footer under an
       all-zero read: 137.85 mV worst (CI); VS under that read 63-69 mV (dev), not the plan's
       20 mV, and read SNM is met with it. Met
   * - R5
     - one header cannot be both small and strong
     - two stacked PMOS 40/0.3 um; MIM decoupling on VDDP inside stbyctl, 3 pF (45 x 45 um),
       then 0.60 pF (20 x 20 um) for a faster wake
     - header gate on kit devices: 8.26 nA off at ff. With 0.60 pF VDDP reaches 90% 3.18 ns after
       the release at ss and the lowest VDDP under the stbyctl bench's read is 1.004 V (dev). The
       header's share is over its line (periphery-lines), the total standby row is met
   * - R6
     - the clamp level has three values (settled, start-up peak, lift)
     - start-up ends on a sensed level and latches off (DONE); the lift is the replica diode's level
     - entry prints peak and settled VS at five corners (tt 403 / 239 mV, ff 328 / 572, CI);
       hsnm takes the peak with VDDP up: 245.13 mV worst of 80 at ss, both temperatures (CI of
       fc644c0, extracted bitcell and rowctl). The 5 samples at 85 C that had settled collapsed
       were the sweep's start at the metastable point (D4). Met
   * - R7
     - a running clock in standby costs microamperes
     - standby specified and benched with CLK low; the sequencer's clock is also gated while asleep
     - the running-clock figure for the datasheet is not made (pending datasheet)
   * - R8
     - the standby state had two owners
     - one always-on FSM in stbyctl, READY = VDDP good and awake, the macro powers up asleep
     - stbyctl bench at five corners: order_errors 0 (dev); func and cases start from the asleep
       DC solution; standby_powerup (the SLEEP latch and stbyctl from a zero supply, 10 ns and 1 us
       ramps, CLK low and high): 0 errors at five corners (dev, project row)
   * - R9
     - a write on the release edge was dropped silently
     - the release cycle serves a read or nothing; wr_ok keeps the gated clock's first edge from
       performing a write
     - cases writes on a release edge and reads the old word back: 0 wrong bits at tt and ff (CI).
       The datasheet's operation table is not written (pending datasheet)
   * - R10
     - the array line is below the PMOS floor
     - PMOS at L = 0.5 and 1.0 um; the clamp lifted on VGA (R21)
     - standby at ff: array 60.07 nA (CI), see R21
   * - R11
     - the row's ground switch and always-on gates were out of the budget
     - ground stacks return to VGA behind the footer, so in standby they see a negative Vgs
     - standby prints VGA (407 mV at ff) and the array's share (CI). Met with the total
   * - R12
     - always-on state elements and bitline stacks exceed their lines
     - new stacked inlat at 1.39 nA; isolation as keepers
     - standby split at ff: latches 10.25, columns 7.11, control 19.01 nA (CI); columns and control
       are over their lines, the total is met (periphery-lines)
   * - R13
     - CI cannot hold ten whole-macro decks; settled standby is out of a transient's reach
     - access, wake and read energy are figures of func; standby from a DC solution with node
       sets, confirmed by a transient, one pattern after another in one deck
     - standby prints DC and transient currents at ff (CI: 96.44 nA from the transient)
   * - R14
     - a long NMOS leaks more, and gates leak
     - NMOS at minimum L in off stacks, PMOS long, MIM capacitors only
     - leakage gate and ledger in doc/gates/leakage.rst

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - fault (short)
     - fix in the design
     - shown by / status
   * - R15
     - the lift cannot raise A past INV2's trip at slow and cold
     - N13 0.45/0.5 um, N12 0.50 um, P12 0.15/1.0 um; lift at a replica diode's level; per-row
       lift source MLS
     - write1, 40 samples (CI): tt 1.013, ff 0.671, fs 0.727 ns worst; sf 3.707 ns; ss 8 of 40
       not written in the lift, the rest up to 4.896 ns. The wmargin gate (transient)
       gives A_lift - V_T2 of 2-35 mV at sf and 21-38 mV at ss against a 100 mV target.
       **Open** after three attempts (write_time pending)
   * - R16
     - the row's ground switch drains the clamped node
     - ground stacks on the shared VGA with one stacked footer
     - standby at ff with three stored words: 92.29 nA with the drawn leaves extracted (CI of
       fc644c0; 96.44 nA on the schematic). Met
   * - R17
     - CI runs 85 minutes
     - func from a DC start with a 2 ns largest step and 68 edges; the other cases in cases;
       write1 from a DC start; standby one pattern after another
     - README lists each bench's cost and CI's wall time. **Open**: func 38 to 44 minutes a run
       with the drawn cells extracted (dev of 80ce789, six side by side), seven runs (func-cost)
   * - R18
     - the wake at slow and cold leaves no room for the read
     - READY follows SLEEPQ, so the release read is issued and decoded under the header's ramp;
       the wordline drivers hold WL until ISO falls, and ISO waits for VDDP good and STBY_N up;
       STBY_N's wake pull-up sized for its 1.36 pF and STBY's pull-down for the rows' GN hold
       gates; the release read keeps the whole high phase
     - cut func at ss (dev, this design): the release read right, wake 10.17 ns (ss 85 C 10.94,
       sf 7.96 ns); the full run of e0ad6fd before STBY's fix: tt 10.61, ff 8.33, fs 9.22 ns.
       **Open** (wake_time, about 0.2 ns over at ss)
   * - R19
     - the lift rail and switch cannot deliver the diode level at slow and cold
     - shunt liftgen; a PMOS at Vsg = VLIFT passes only 0.5 uA/um at ss, so each row has its own
       source MLS from VDDP and MLIFT only clamps
     - write1 vs_lift 527-630 mV (dev). The bounded WL boost is **open** (wl-boost)
   * - R20
     - the long, wide N13 breaks the read margin
     - wldrv read assist: a 0.55/0.4 um pull-down in reads holds WL 0.15-0.18 V under VDDP
     - rsnm with the footer and the read WL level: 137.85 mV worst of 80 (CI). Met
   * - R21
     - no diode clamp alone holds both ends
     - clamps and row switches return to VGA, lifted through the footer's rhigh resistor
       (0.5 x 5100 um, 11100 squares, about 2550 um2 of body)
     - standby at ff: 92.29 nA, VGA 407 mV (CI of fc644c0, extracted drawn leaves). Met, at the
       cost of R25; hsnm at ss 85 C is met since the sweep fix (R6, D4)
   * - R22
     - the wake's 2.0 ns ramp is not a bench figure
     - ISO's release timed in the stbyctl bench on the macro's own loads (row and footer gates on
       STBY_N, isolation gates on ISO, VDDP matched to the macro's ramp)
     - stbyctl: order errors 0 at five corners, ISO 6.42 ns after SLEEPQ at ss (dev); in cut func
       at ss VDDP is 0.914 V where ISO releases the wordlines, under 90%. **Open**
       (wake-vddp-good)
   * - R23
     - splitting func cuts no work
     - func's main sequence from the asleep DC solution (68 edges), the other cases in cases
       (37 edges); hsnm's start-up transient at a 0.25 ns largest step
     - equal drawn fingers written as one device (exact) and trtol 10: func 38 to 44 minutes a
       run (dev of 80ce789); chgtol 1e-13 stopped func at ff (doc/failures.rst). **Open** with
       func-cost
   * - R24
     - after entry the clock still drives a floating VDDP
     - clkgate gates the sequencer's clock on the always-on side; vddpclr clears VDDP in standby
     - func at tt and ff runs through in CI with 0 wrong bits, VDDP at most 0.9 mV above VDD
       (dev). Fixed. func at fs stops at a wake's ISO edge (383.8 ns) and at sf and ss in the slow
       flip of a write of 1s: the step grows through that flip and ISO's edges, which ngspice's
       default charge tolerance does not see (function attempt 7 in doc/failures.rst, open). With
       0.60 pF on VDDP, VDDP rises 17-20 mV above VDD at the header's turn-off (cases at tt and
       ff, dev; vddp-entry-overshoot)
   * - R25
     - VGA's resistor sets a time constant of microseconds, so VS is far below its settled level
       at ff and fs long after entry
     - the start-up's stop set by a long narrow sense NMOS (about 0.78 V at ff, 0.50 V at ss
       -40 C), so the charge on the sixteen VS nodes lifts VGA through the clamps; GN held low
       in standby so VDDP's collapse no longer drags VS down
     - entry in the full run of e0ad6fd: settle_ns 2.08 (ff), 2.15 (fs), 1.97 (tt), 2.37 (sf),
       2.97 ns (ss), errors 0. Met; cost: hsnm's peak margin 157.99 mV worst of 80 (was 245.13)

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
     - func and cases start from the asleep DC solution (VDDP cleared, VS at its clamp level) and
       read on the release
     - func at tt and ff: 0 wrong bits, long-sleep wake 8.31 ns at tt and 6.84 ns at ff (CI).
       **Open** at ss, sf and fs (case-long-sleep-wake)
   * - C2
     - a wake can ground VSB ahead of VS
     - one VS-VSB join gated by the always-on LN
     - entry prints VSB - VS at entry and wake at five corners (worst -18.9 / +35.4 mV at ss, word
       kept, dev). With mismatch **open** (case-wake-mismatch)
   * - C3
     - a release edge during standby entry has no defined path
     - stbyctl's entering state is self-timed and short
     - stbyctl bench releases during an entry: order_errors 0 at five corners (dev)
   * - C4
     - standby current measured with a checkerboard only
     - standby runs checkerboard, all 0 and all 1 one after another and prints the highest
     - standby at ff: 92.36, 96.44, 88.53 nA (CI). Met

Cases found in drawing the core
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - case (short)
     - what was done
     - shown by / status
   * - D1
     - the drawn row's WL ran about 105 um of Metal2 across wldrv and rowctl (62 fF): WL 0.643 ns
       and far-cell VS 122 mV at ff under an all-zero read
     - wldrv beside the cells, rowctl's WL gates and ground switch at its east end, wide VS and
       VGA tracks, VS strapped in Metal4
     - rowread (extracted) at ss: WL 0.584 ns, row_read 1.436 ns (at most 1.8); far-cell VS 43 mV
       at ss, 80 mV at ff (dev). Met
   * - D2
     - the schematic's row and column wire loads (WL 5 fF, VS and VSB 6 fF, BL 10 fF) were far
       below the drawn wiring (WL 55 fF, VS 94 fF, VSB 42 fF)
     - every bench simulates the drawn leaves from their extractions; the row and column levels
       lose their estimates
     - rsnm at ff with the extracted leaves, 80 samples: 139.02 mV worst (dev); write1 at tt, 4
       samples: 1.32 ns worst (dev, was 1.013 ns on the schematic). The whole CI run states the rest
   * - D3
     - rowctl and wldrv take three row pitches in height, so sixteen of them cannot stand beside
       the array
     - none yet
     - **Open** (drawn-row-pitch)
   * - D4
     - hold_snm at ss 85 C: the VS sweep's first point converged to the cells' metastable point in
       5 of 40 samples, though a transient from the stored word holds it
     - the sweep starts at the first of 0, 0.05 ... 0.2 V whose first point holds the word
     - hsnm at ss, 40 samples: 284.73 mV worst at 85 C, 237.16 mV at -40 C (dev). Met
   * - D5
     - with the drawn cells extracted, the release read after the long sleep fails at ss and sf:
       VDDP reaches 90% 9 ns after the release edge, STBY_N is at 0.6 V 8 ns after it, and
       READY comes as CLK falls, so the read's WL is cut short by the precharge
     - none yet (a stronger STBY_N driver and READY timed on the macro's own load)
     - func in CI of d98d81a: 8 wrong bits at ss and sf, all in that read; a development copy
       cut to 48 ns at ss with the wake's nodes saved. **Open** (function, wake_time)
   * - D6
     - the extracted wiring raises the read energy and the access time over their limits
     - the read's WL is a pulse (seven delay cells), since the read assist draws a static current
       while WL is high; the release read keeps the whole high phase; QLE through a buf_2
     - full run of e0ad6fd: read energy 2.584 pJ at tt, access 4.595 ns (ss -40 C) and 4.597 ns
       (ss 85 C). Met
   * - D7
     - whole macro at ff: VDDP is cleared before the start-up's sense trips, so VS reaches 90% of
       its settled level 32.6 us after the entering edge
     - none yet; the word is kept
     - development run (schematic). **Open** (clamp-startup-macro)
   * - D8
     - standby at ff over 100 nA on the schematic with the other inputs held high (105.85 nA)
     - input latches cleared by STBY; smaller LN pull-ups, GN hold PMOS and wake pull-downs
     - standby, six cases, schematic (signoff/bogret_schematic.toml). Met
