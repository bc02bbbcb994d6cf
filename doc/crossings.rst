Crossings
=========

Each block's shortest bench was run once, outside CI, at four corners that cross the ranges of
the specification: slow devices at the high supply and cold, fast devices at the low supply and
hot, and the passives' corners set against the devices' (rhigh, rsil and MIM at their worst with
fast devices, at their best with slow devices). The corners are in doc/crossings.toml, which
includes the sign-off configuration. All runs are schematic, nominal (no mismatch), on the tree
of commit 133c53f (the write path merged, MLIFT still at 40 um, before the clock gate and the VDDP
clear, which none of these benches contains).

Commands, from the project's root after ``make netlist seq``::

    signoff sim doc/crossings.toml write1 rsnm hsnm entry stbyctl --corner ss_hv --at temp=-40 --samples 0
    signoff sim doc/crossings.toml write1 rsnm hsnm entry stbyctl --corner ff_lv --at temp=85 --samples 0
    signoff sim doc/crossings.toml write1 rsnm hsnm entry stbyctl --corner ff_rcw --at temp=85 --samples 0
    signoff sim doc/crossings.toml write1 rsnm hsnm entry stbyctl --corner ss_rcb --at temp=-40 --samples 0

.. list-table::
   :header-rows: 1

   * - corner
     - write1 t_ns (limit 2.0)
     - rsnm snm_mv (limit 100)
     - hsnm snm_mv (limit 100)
     - entry
     - stbyctl
   * - ss_hv: ss, 1.32 V, -40 C, passives wcs
     - 0.957, no wrong cell
     - 283.8
     - 365.5 (VS settled 347 mV)
     - stops at 25 ns (timestep too small at bl0)
     - operating point fails
   * - ff_lv: ff, 1.08 V, 85 C, passives bcs
     - 0.910, no wrong cell
     - 141.7
     - 210.5 (VS settled 531 mV, VGA 333 mV)
     - its DC check fails (vector lost not available)
     - order_errors 0, READY 5.89 ns
   * - ff_rcw: ff, 1.32 V, 85 C, passives wcs
     - 0.648, no wrong cell
     - 155.5
     - **word lost** at the settled level (VS 671 mV, VGA 460 mV)
     - its DC check fails (as ff_lv)
     - order_errors 0, READY 4.96 ns
   * - ss_rcb: ss, 1.08 V, -40 C, passives bcs
     - **3.840**, no wrong cell
     - 244.5
     - 251.0 (VS settled 496 mV)
     - stops at 109 ns (timestep too small at bl0)
     - order_errors 0, READY 6.89 ns

What the crossings found:

- At ff with the slow passives the footer's resistor is at its highest, VGA settles at 460 mV
  and VS at 671 mV, and the hold bench's settled solution no longer holds the stored word. This
  is the one retention failure seen. It is listed (crossings), because the clamp level is set
  by RGA, and a smaller RGA costs the standby row (doc/failures.rst).
- write1 at ss with fast passives misses like ss itself (write_time).
- The entry bench does not run at any crossing, and stbyctl's operating point fails at ss and
  1.32 V. These are bench faults first (a tran that stops, a DC check that reads a vector from
  another plot), so the blocks are not judged there yet. Listed (crossings).
- Not run at the crossings: standby, func and cases (whole-macro decks of 5 to 25 minutes a
  run).
