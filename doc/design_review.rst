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
     - @R1@
   * - R2
     - the lift is data-dependent (written-0 columns draw current from VS)
     - shared low-impedance VLIFT: 32 um PMOS switch from VDDP, on only in a write, through the row's
       8 um lift PMOS
     - @R2@
   * - R3
     - phase races (WL before decode, precharge before the Q latch closes, VS after WL)
     - sequencer orders each phase (rtl/seq.sv); iso gates on every VDDP signal into the
       always-on side
     - @R3@
   * - R4
     - read disturb (weak N11, VS rising under sixteen read currents)
     - N11/N13 = 3 (0.45/0.15 um), INV2 asymmetric (N12 wide, P12 long); ground stack sized for
       sixteen read currents
     - @R4@
   * - R5
     - one header cannot be both small and strong
     - two stacked PMOS 40/0.3 um (8 fingers each), VDDP decoupling 3 pF behind the header
     - @R5@
   * - R6
     - the clamp level has three values (settled, start-up peak, lift)
     - start-up ends on a sensed level (SU = NOR(STBY_N, VS), trip near the NMOS threshold); clamp of
       two stacked minimum NMOS with both gates on VS (doc/failures.rst)
     - @R6@
   * - R7
     - a running clock in standby costs microamperes
     - standby specified and benched with CLK stopped low after the entering edge
     - @R7@
   * - R8
     - the standby state had two owners
     - one always-on FSM in stbyctl; READY = VDDP good and awake; the sequencer is held in reset
       while READY is low; inlat_s powers up asleep
     - @R8@
   * - R9
     - a write on the release edge was dropped silently
     - the release cycle serves a read or nothing; a write on it leaves the word unchanged (said in
       the datasheet's operation table)
     - @R9@
   * - R10
     - the array line is below the PMOS floor
     - leakage gate (doc/gates/leakage.rst): P11 and P12 at L = 0.5 um cut the off PMOS from 0.70 to
       0.12 nA a cell at ff 85 C; decision: no separate VDDA rail (numbers in
       doc/gates/leakage.rst, "Standby budget")
     - @R10@
   * - R11
     - the row's ground switch and always-on gates were out of the budget
     - NMOS stacks at minimum L for the ground, lift and join devices; VS solved with every device
       on the node; row control from shared always-on drivers
     - @R11@
   * - R12
     - always-on state elements and bitline stacks exceed their lines
     - hand-made stacked latches (inlat, inlat_s) for SLEEP, EN, WE and A; isolation as keepers
       (isokeep) with no static current
     - @R12@
   * - R13
     - CI cannot hold ten whole-macro decks; settled standby is out of a transient's reach
     - access, wake and read energy are figures of the one func run; standby from a DC solution with
       node sets, confirmed by a 120 ns transient
     - @R13@
   * - R14
     - a long NMOS leaks more, and gates leak
     - NMOS at minimum L (stacked where off in standby), PMOS long; no MOS capacitor on an always-on
       net; the leakage gate's table has L, W and gate-area rows for both types
     - @R14@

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
     - @C1fix@
     - @C1@
   * - C2
     - a wake can ground VSB ahead of VS and put a stored 0 into the write-lift state
     - one VS-VSB join device gated by the always-on LN: on in standby, in the wake and in every
       cycle but the row's own lift, so the two nodes fall together (doc/failures.rst)
     - @C2@
   * - C3
     - a release edge during standby entry has no defined path
     - @C3fix@
     - @C3@
   * - C4
     - standby current measured with a checkerboard only, while leakage depends on the data
     - the standby bench holds three copies of the macro (checkerboard, all 0, all 1) and prints the
       highest as i_na, with each pattern's figure
     - @C4@
