# Bogret

Bogret is a 256-bit (16 words x 16 bits) retention SRAM hard macro for a duty-cycled low-power
radio, on IHP SG13G2 with the sg13_lv devices. It holds calibration and link state while the radio
sleeps: its main figure is the whole macro's standby current (at most 100 nA at fast, 1.32 V,
85 C). Supply 1.08 to 1.32 V, -40 to 85 C, 50 MHz, no trim.

The cell is a five-transistor single-ended cell with asymmetric drivers. Each row has a
driver-source controller (rowctl) that holds the row's NMOS source nodes at ground for a read,
lifts them for a write, and in standby clamps them with a diode-connected NMOS after a start-up
pull-up that ends itself on a sensed level.

It is built on transistors. The critical row, one column and the footer are drawn and simulated
from their extracted layouts; the real-number model, the sequencer's bench and its flow are still
to come. "Results" says what runs and what is open.

## Block diagram

```
      SLEEP EN WE A[3:0]              D[15:0]          CLK
         |   |  |   |                    |              |
     +---v---v--v---v----+  ready   +----v--------------v-------------+
VDD -| inlat x7 (VDD)    |--------->| seq (stdcells on VDDP, reset    |
     | stbyctl: FSM,     |  rst_n   |  while !ready): pre_n wlen      |
     |  header -> VDDP,  |--------->|  lift wden qle dcap             |
     |  iso, ready       |--iso--+  +--+------+-------+-------+-------+
     +--------+----------+       |     |      |       |       |
          stby|                  | +---v---+  | +-----v--+ +--v-------------------+
     +--------v----------+  sel  | | dec + |  | |liftgen | | col x16: prech (VDD) |
     | rowctl x16 (VDD)  |<------+-| wldrv |  | |(VDDP)  | |  wdrv (VDD output)   |
     | VS[r]: gnd / lift |<-VLIFT--+-------+--+-+--------+ |  sense+latch (VDDP)  |
     |   / clamp+startup |         |WL[r]                  +--^-------------------+
     | VSB[r]: gnd/clamp |         |                           | BL[c]
     +--+-----------+----+   +-----v-----------------------------+-----+
        |VS[r]      |VSB[r]->| array 16x16 bitcell (5T, VDD)           |
        +------------------->+-----------------------------------------+
```

Always on (VDD): bitcells, rowctl, the footer, wordline keepers, precharge, the write driver's
output stack, the seven input latches, stbyctl and the clock gate. Switched (VDDP, behind
stbyctl's stacked PMOS header and cleared to ground in standby): decoder and wordline drivers,
liftgen, sense stage and output latch, write-driver predrivers, VDDP's 0.6 pF MIM decoupling and the
sequencer (rtl/seq.sv, synthesised to the kit's standard cells by `make`).

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | one supply, 1.08 to 1.32 V; the periphery rail VDDP is made inside |
| CLK | in | inputs sampled on the rising edge; access in the high half, precharge in the low half |
| EN, WE | in | EN = 1: access this cycle; WE = 1 writes D to word A, WE = 0 reads word A to Q |
| A[3:0] | in | word address (a word is a whole row) |
| D[15:0] | in | write data |
| SLEEP | in | 1 at an edge: enter standby there (no access). The first edge that samples 0 is the release edge |
| Q[15:0] | out | last word read, held until the next read; 0 in standby |

## Operation

| SLEEP | EN | WE | at this rising edge |
|---|---|---|---|
| 0 | 0 | x | nothing (precharge held) |
| 0 | 1 | 0 | read word A; Q valid within the access time |
| 0 | 1 | 1 | write D to word A |
| 1 | x | x | enter standby (or stay in it); Q = 0 |
| 0 after 1 | 1 | 0 | release edge with a read: the read is served once the macro is awake (wake time) |
| 0 after 1 | 1 | 1 | release edge with a write: not performed, the word is unchanged |

The macro powers up asleep. Standby current is specified on the schematic at ff, 1.32 V and 85 C,
with CLK stopped low after the entering edge, for the worst stored word and the worst static level
(0 or VDD) of every other input. The sequencer's clock is gated while asleep, and the input latches
of EN, WE and A are cleared while STBY is high, so that a high input does not reach the gates of
the cleared VDDP domain.

## Row source nodes

| mode | VS (N11 sources) | VSB (N12 sources) |
|---|---|---|
| idle, read, other rows' write | ground through the row switch and the footer | ground |
| write, selected row | lifted by the row's source MLS, clamped at VLIFT (replica diode, 0.6-0.7 V) | ground |
| standby | lifted by the start-up pull-up, then held by the row's diode-connected clamp above VGA | joined to VS through MJ2, so the same clamp holds it |

In standby the footer is off and VGA rises on the array's own leakage through a high-resistance
poly resistor, so the clamped level is high where leakage is high (about 0.6 V at ff, 85 C) and
low where it is low (about 0.23 V at ss, -40 C).

## Blocks

| cell | ports | function |
|---|---|---|
| bitcell | BL WL VS VSB VDD VSS | 5T cell: N13 access, INV1 (P11/N11 on VS), INV2 (P12/N12 on VSB) |
| rowctl | VS VSB WL LIFT VLIFT STBY STBY_N VGA VDDP VDD VSS | the row's source controller |
| footer | VGA STBY_N VSS | the array's ground footer and the VGA resistor |
| liftgen | VLIFT LIFT VDDP VDD VSS | lift level: PMOS source into a replica diode |
| wldrv | WL IN LIFT ISO VDDP VDD VSS | wordline driver with the read assist and an always-on keeper |
| dec_inv, dec_nand2, dec_nor2 | A (B) Y VDDP VSS | predecode and row decode |
| prech | BL PRE_N VDD | bitline precharge |
| sense | BL QLE ISO Q VDDP VDD VSS | skewed inverter, output latch, Q clamp |
| wdrv | BL D DCAP WDEN ISO VDDP VDD VSS | data latch and tristate write driver |
| inlat | D CLK STBY Q VDD VSS | always-on edge latch, Q held at 0 while STBY is high |
| inlat_s | D CLK Q VDD VSS | the SLEEP latch, always on, powers up asleep |
| stbyctl | SLEEPQ STBY STBY_N ISO READY RST_N VDDP VDD VSS | standby controller with the VDDP header: entry and wake order, ISO, READY |
| clkgate | CLK SLEEPQ CLKG VDD VSS | the sequencer's clock, low while asleep |
| vddpclr | VDDP STBY VSS | clears VDDP in standby |
| isokeep | Y ISO VSS | holds a switched control low under isolation |

The levels above are SPICE: row, column, decoder, array and bogret (array.sp and bogret.sp are
written by spice/gen_levels.py).

## Layout

The critical row (16 bitcells, rowctl and wldrv) and one column's periphery (prech, sense and
wdrv) are drawn, with the footer, as Magic Tcl scripts in layout/ (`make layout` writes
build/layout/CELL.mag and CELL.gds; `make plots` redraws doc/plots/core_layout.png). The bitcell
is 3.0 x 5.14 um, mirrored in pairs along the row so that neighbours share the VS and VSB source
contacts, with BL on Metal2, WL on poly strapped in Metal3 and VS strapped in Metal4. The column
cells are stacked at the same 3.0 um pitch with BL running through on Metal2.

| cell | size (um) | area (um2) | devices |
|---|---|---|---|
| bitcell | 3.0 x 5.14 | 20.3 | 5 |
| wldrv | 16.7 x 14.6 | 240.7 | 9 |
| rowctl | 83.9 x 15.2 | 1277.7 | 32 |
| rowcrit (row) | 155.1 x 15.5 | 2411.2 | 121 |
| prech | 3.0 x 2.95 | 8.9 | 1 |
| sense | 3.0 x 12.45 | 37.4 | 16 |
| wdrv | 3.0 x 20.35 | 61.1 | 29 |
| colcrit (column) | 3.0 x 36.05 | 108.2 | 46 |
| footer | 61.4 x 152.1 | 9339.6 | 2 MOS, 34 rhigh segments |

signoff/bogret_core.toml (kind analog) judges them: the kit's KLayout DRC deck, LVS against the
schematics (spice/rowcrit.sp and spice/colcrit.sp for the two assemblies), extraction, the drawn
row's read (rowread: from WLIN to the far bit's sense stage, at most 1.8 ns) and the project's own
checks of two kit rules on the GDS (layout/rules.py: N+ to substrate tie at most 20 um, and the
space beside wide metal). In signoff/bogret.toml every drawn leaf is simulated from its extracted
netlist in every bench, so the row and column levels carry no estimated wire loads.

rowctl and wldrv take three row pitches in height, so sixteen rows of them cannot stand beside the
array as drawn. Folding them into the row pitch is not done (signoff/pending, drawn-row-pitch).

## Use

    make          # netlists (xschem), sequencer gate netlist (yosys), func at typical: prints
                  # errors, access_t_ns, wake_t_ns, read_e_pj
    make layout   # the drawn cells in Magic: build/layout/CELL.mag and CELL.gds
    make merged   # rowctl's and the footer's extraction with equal fingers as one device (build/merged)
    make plots    # doc/plots/core_layout.png from the drawn row and column
    make test     # the build and the layout, pytest, then `signoff run` on each configuration in signoff/

`make test` is what CI runs (`.ci/run`, which installs what it uses first).

The project needs `signoff`, the sign-off tool installed on this machine: `make test` runs
`signoff run signoff/bogret.toml`, which simulates every bench at the corners of the locked limits
file (signoff/bogret.limits.toml, an unchanged copy) and holds each figure to its row, and
`signoff run signoff/bogret_schematic.toml`, which runs the standby bench on the schematic of every
block and holds its worst case to 100 nA (the project row standby_schematic). Each run's last
line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item
is on the list of unmet figures and unbuilt parts, signoff/pending, which CI prints.

It also needs xschem, ngspice, Magic, KLayout (with its Python module), netgen, yosys (with
read_slang), Icarus Verilog, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

## Results

The whole macro is simulated with the drawn leaves (bitcell, rowctl, wldrv, prech, sense, wdrv,
footer) from their extracted layouts, and func and cases also hold the drawn row and column
(rowcrit as row 15, colcrit as bit 15); every other block is simulated from its schematic. In
signoff/bogret.toml rowctl and the footer are simulated from Magic's extraction with each set of
equal fingers written as one device with m (`make merged`, flow/merge_fingers.py): the same
devices and wiring capacitance, with one model evaluation for each set instead of one a finger.
"CI" is the whole `signoff run` of `.ci/run` on a clean clone of commit 2b74f52 on this machine
(2026-12-25), which prints the same table in build/signoff/bogret/spec/table.md; "dev" is a
`signoff sim` run of the committed design on a development tree, "dev (80ce789)" one of commit
80ce789 (the whole func at each corner, six side by side). Unmet rows stand in signoff/pending
with their reasons.

| row | figure | limit | corner | run | netlist | status |
|---|---|---|---|---|---|---|
| function_tt | 0 wrong bits (33 reads) | 0 | tt | dev (80ce789) | extracted (drawn cells, row, column); rest schematic | met |
| function | 0 wrong bits at tt, ss (-40 and 85 C), ff and fs; at sf the run stops with timestep too small at node clk (1011.4 ns) | 0 | all five | dev (80ce789) | extracted (drawn cells, row, column); rest schematic | **missed** |
| access_time | 4.609 ns at ss -40 C, 4.608 ns at ss 85 C (2.812 ns at tt) | at most 5 ns | ss, -40 and 85 C | dev (80ce789) | extracted (drawn cells, row, column); rest schematic | met |
| wake_time | 10.66 ns at ss -40 C (ss 85 C 11.28, tt 7.22, ff 6.40, fs 7.01 ns), the release read after the long sleep | at most 10 ns | ss | dev (80ce789) | extracted (drawn cells, row, column); rest schematic | **missed** |
| read_energy | 2.592 pJ | at most 3 pJ | tt | dev (80ce789) | extracted (drawn cells, row, column); rest schematic | met |
| write_time | worst of 40: tt 1.368, ff 0.862, fs 0.964 ns; sf 5.05 ns and 9 not written; ss none written within the lift | at most 2.0 ns | all five, 40 samples | CI | extracted drawn leaves; liftgen schematic | **missed** |
| read_snm | 126.58 mV worst of 80 (85 C; -40 C 184.33 mV) | at least 100 mV | ff, -40 and 85 C, 40 samples | dev (80ce789) | extracted bitcell, rowctl, footer | met |
| hold_snm | 157.59 mV worst of 80 (85 C) | at least 100 mV | ss, -40 and 85 C, 40 samples | dev (80ce789) | extracted bitcell, rowctl | met |
| standby_current | 97.34 nA on the schematic (signoff/bogret_schematic.toml, standby_schematic) and 94.43 nA with the drawn leaves extracted (signoff/bogret.toml); the worst of six cases is the all-0 word with every other input at VDD, CLK low (schematic: array 59.39, columns 7.11, latches 10.51, control 20.33 nA, VGA 396 mV; checkerboard 91.93 / 93.02, all 0 96.25 / 97.34, all 1 87.89 / 88.98 nA with the other inputs at 0 / VDD) | at most 100 nA | ff | dev | schematic; extracted drawn leaves | met |
| clamp_startup | ff 2.205, fs 2.151, tt 2.040, sf 2.278, ss 2.922 ns in the entry bench (controls from ideal sources, VDDP not cleared, counted from STBY rising). In the whole macro at ff the row fails: VDDP is cleared before the start-up's sense trips, and VS reaches 90% of its settled level only as VGA charges through its resistor, 32.6 us after the entering edge (development run, schematic) | at most 1000 ns | all five | dev (this deck on 80ce789's netlists); whole macro at ff: dev | extracted drawn leaves; rest schematic (whole macro: schematic) | met in the entry bench; **missed** in the whole macro at ff |
| entry_time_stretch | 2.922 ns, counted from STBY rising in the entry bench, not from the entering CLK edge | at most 30 ns (stretch) | ss | dev (this deck on 80ce789's netlists) | extracted drawn leaves; rest schematic | stretch, met |
| access_time_stretch | 4.609 ns at ss -40 C | at most 3.5 ns (stretch) | ss | dev (80ce789) | extracted (drawn cells, row, column); rest schematic | stretch, missed |
| sequencer_reset | 0 unknown outputs | 0 | no corner (Icarus) | CI | RTL (Icarus) | met |
| cases (project row) | 0 wrong bits at tt, ss and ff (wake 6.94, 9.71 and 6.41 ns) | 0 | tt, ss, ff | dev (80ce789's netlists, trtol 7) | extracted (drawn cells, row, column); rest schematic | met |
| standby_order (project row) | 0 ordering errors at five corners (stbyctl bench with the macro's loads) | 0 | all five | CI | schematic | met on the schematic |
| standby_powerup (project row) | 0 errors at five corners | 0 | all five | CI | schematic | met on the schematic |
| model_*, sequencer_bench, sequencer_routed, sequencer_*_slack | not built | | | |  | pending |

The drawn core's own configuration, signoff/bogret_core.toml, gave SIGNOFF PASS in the same CI run:
DRC, LVS and extraction of the nine drawn cells, row_read 1.428 ns at ss (at most 1.8), tie
distance 12.69 um (at most 20), no wide-metal spacing error, and the planted missing-ties fault
caught. The planted N11 fault in bogret.toml was caught.

Design gates (outside CI): doc/gates/leakage.rst (the standby ledger), doc/gates/wmargin.rst,
doc/gates/header.rst. The crossings of the ranges: doc/crossings.rst. Design failures met on the
way: doc/failures.rst. The review table: doc/design_review.rst.

## Benches

Cost is one run's time on one core, from development runs on this machine with other jobs
beside them. CI runs each bench at the corners, temperatures and samples of its rows, and a
bench with no row not at all.

| bench | what it measures | figures | runs in CI | core-min a run | core-min in CI |
|---|---|---|---|---|---|
| func | whole macro at 50 MHz from the asleep DC solution (inverse stored), drawn row and column in the array: a read on the release from the long sleep, then the checkerboard and its inverse, each written to all words, kept through a one-cycle sleep and read on the release and after (68 edges) | errors, access_t_ns, wake_t_ns, wake_long_t_ns, read_e_pj, reads, vddp_sleepN_mv, vddp_releaseN_mv, vddp_above_vdd_mv | 7 (tt, ss, ff, sf, fs, ss at -40 C again for access_time, ss at 85 C) | 38 to 44 (dev of 80ce789, six side by side) | about 290 |
| cases | whole macro from the asleep DC solution (checkerboard): every word after the long sleep, a write on the release edge (not performed) and its word read back, all-0 and all-1 words with their neighbours, 0 then 1 read in every column, sleeps of one, two and three cycles (37 edges), drawn row and column in the array | the same as func | 3 (tt, ss, ff) | 26 to 28 (dev, nine side by side) | about 80 |
| write1 | one row with rowctl, wldrv, liftgen and sixteen columns from a DC start: a 1 over a 0 among fifteen 0s, and all 1s | t_ns, t_one_ns, t_all_ns, vlift_mv, droop_mv, vs_lift_mv, vddp_min_mv, errors | 200 (five corners x 40 samples) | 0.37 | 74 |
| rsnm | read butterfly with the row switch and the footer under an all-zero read, WL at the read level | snm_mv, vs_read_mv, vga_read_mv, wl_read_mv, vs_read_max_mv | 80 (ff, two temperatures x 40 samples), and 80 more for the planted fault | 0.07 | 6 (and 6 more for the fault) |
| hsnm | hold butterfly at the settled clamp level from the row's own standby solution, and at the start-up peak with VDDP up | snm_mv, snm_settled_mv, snm_peak_mv, vs_settled_mv, vga_settled_mv, vs_peak_mv | 80 (ss, two temperatures x 40 samples) | 0.14 | 11 |
| entry | the whole array with its controls (ISO, STBY, STBY_N, LIFT and the wordline inputs through 1 kohm, the header's gate through 200 ohm) from ideal sources, and VDDP behind a header on 4 pF, not cleared in standby: a write lift on row 3, an entry, a wake, a second entry run to 2.5 us; the settled level from a DC sweep of every row's VS with 10 Tohm shunts in the sweep only | settle_ns, vs_end_frac, vs_settled_mv, vga_mv, vs_peak_mv, wake_ns, vsb_vs_min_mv, vsb_vs_max_mv, startup_off_v, errors | 5 (every corner) | about 4 (2 ns largest step; dev of 80ce789's netlists, side by side) | about 20 |
| standby | whole macro asleep, CLK low, every pin from a kit buffer on its own supply, each Q loaded by 10 fF and an inverter: DC solution with .ic on the high storage nodes and node sets, then a 120 ns transient, for checkerboard, all 0 and all 1, each with every other input held at 0 and at VDD (six cases one after another); run on the extracted drawn leaves (signoff/bogret.toml) and on the schematic of every block (signoff/bogret_schematic.toml) | i_na (the highest of the six), i_dc_na, i_cb_low_na, i_zero_low_na, i_one_low_na, i_cb_high_na, i_zero_high_na, i_one_high_na, i_arr_na, i_col_na, i_lat_na, i_ctl_na, vs_mv, vga_mv, vddp_mv, worst_pattern, worst_inputs_high, errors | 2 (ff: extracted and schematic) | about 12 (six cases of about 2 minutes) | about 25 |
| stbyctl | standby controller with the macro's loads (row and footer gates on STBY_N, 1.36 pF; isolation gates on ISO; VDDP matched to the macro's ramp to 50% at ss): wake from settled standby, entry, releases during an entry | order_errors (standby_order; the wake order is checked where ISO falls), wake_iso_ns, wake_vddp50_ns, wake_vddp_ns, wake_vddp_v, entry times, iso_20_ns, iso_40_ns, iso_60_ns | 5 (every corner) | 0.12 | about 0.6 |
| standby_powerup | the SLEEP latch and stbyctl from a zero supply, the macro's loads on STBY_N and ISO: VDD ramps of 10 ns and 1 us, CLK held low and high | powerup_errors (standby_powerup), sleepq_min_mv, ready_max_mv, ready_ramp_mv, vddp_max_mv | 5 (every corner) | 0.16 | about 0.8 |
| seq_reset | Icarus reset test of rtl/seq.sv | unknown_outputs | 1 | under 0.1 | under 0.1 |
| rowread (bogret_core) | the drawn row (rowcrit, extracted RC) reading sixteen 0s through its own WL driver and a row NOR; far bit BL15 with precharge, sense input stage and column load | trip_t_ns (row_read), wl_t_ns, bl100_t_ns, swing_mv, vs_mv, wl_read_mv, a_max_mv | 3 (tt, ss, ff) | about 0.1 | about 0.3 |
| rules (bogret_core) | layout/rules.py on the GDS of rowcrit, colcrit and footer: N+ to substrate tie distance and the space beside wide metal | lu_b_max_um (tie_distance), lu_b_errors, wide_space_errors (wide_metal_space) | 1 (no corner), and 1 more for the planted fault | under 0.1 | under 0.1 |

CI (`.ci/run` on a clean clone of 2b74f52 with an empty HOME, 8 cores, 2026-12-25): **57 minutes**
of wall time, and red: pytest passed (43 tests) and `signoff run signoff/bogret_core.toml` ended
SIGNOFF PASS, but `signoff run signoff/bogret.toml` ended SIGNOFF FAIL on one item outside
signoff/pending, func at ff stopping at 1022.0 ns (function). Its pending row had been dropped on the
strength of a full run of e0ad6fd in which ff ran through, and is back since (a later commit that
changes only signoff/pending and documents; no CI run was made of it). The spec runs took 368
core-minutes, over the 240 of the budget (func-cost): func's seven runs about 30 minutes each side
by side, then write1's 200 runs and cases.

CI of 55996c6 (the standby change, 2026-12-26) was stopped at 57 minutes: pytest passed (48 tests),
but all seven func runs ran out of their 55-minute limit, so that commit has no CI figure of
function, access_time, wake_time or read_energy, and cases, bogret_core and bogret_schematic did
not run in it. That day's machine ran the transient about half as fast; copies of func cut to
400 ns took 1353 s on this design and 1392 s on the one before it (doc/failures.rst). CI of
b7a1762 (documents after 55996c6) failed after 115 minutes; its bogret_core and bogret_schematic
runs ended SIGNOFF PASS. Since 80ce789 rowctl and the footer are simulated with their equal fingers
as one device and func runs at trtol 10, which takes func from about 50 to 38-44 minutes a run
on this machine (doc/failures.rst), still over a CI run's 25 minutes (func-cost).

CI of f19a968 (`.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-26): **102 minutes**
of wall time, green. pytest passed (57 tests); bogret ended SIGNOFF OPEN (every failing item is on
signoff/pending), bogret_core and bogret_schematic SIGNOFF PASS (standby_schematic 97.337 nA). Its
figures equal the dev (80ce789) figures above. func took 35 to 43 minutes a run (seven side by side)
and cases 27 to 28, starting only once func had ended, so bogret.toml's spec check took 88 minutes.
The rows marked dev above come from `signoff sim` runs of the committed design.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/ | levels above the leaves: row, column, decoder, array, bogret |
| rtl/, flow/ | the sequencer in SystemVerilog and its yosys synthesis script; flow/merge_fingers.py, which writes the equal drawn fingers of an extraction as one device with m |
| benches/ | ngspice benches, their generators and measurement scripts |
| signoff/ | sign-off configuration, the locked limits copy, pending list |
| tests/ | pytest tests of the measurement code, the sequencer's reset test, planted faults |
| doc/ | design gates, crossings, design review table, design failures |
