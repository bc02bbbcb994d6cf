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

The macro powers up asleep. Standby current is specified with CLK stopped low after the entering
edge; the sequencer's clock is gated while asleep.

## Row source nodes

| mode | VS (N11 sources) | VSB (N12 sources) |
|---|---|---|
| idle, read, other rows' write | ground through the row switch and the footer | ground |
| write, selected row | lifted by the row's source MLS, clamped at VLIFT (replica diode, 0.6-0.7 V) | ground |
| standby | start-up pulse, then two stacked diode-connected NMOS above VGA | joined to VS |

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
| inlat, inlat_s | D CLK Q VDD VSS | always-on edge latches (inlat_s powers up asleep) |
| stbyctl | standby controller with its header and a kit-device VDDP load: wake from the settled standby state, entry, releases during an entry | order_errors (project row standby_order), wake and entry times, READY time (4.92 ns at ss, dev) | 5 (every corner) | 0.2 | about 1 |
| standby_powerup | the SLEEP latch and stbyctl from a zero supply: VDD ramps of 10 ns and 1 us, CLK held low and high | powerup_errors (project row standby_powerup), sleepq_min_mv, ready_max_mv, ready_ramp_mv, vddp_max_mv | 5 (every corner) | about 0.2 | about 1 |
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
| rowctl | 82.5 x 15.0 | 1218.1 | 32 |
| rowcrit (row) | 153.7 x 15.1 | 2318.1 | 121 |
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
    make test     # the same build, pytest, then `signoff run` on each configuration in signoff/

`make test` is what CI runs (`.ci/run`, which installs what it uses first).

The project needs `signoff`, the sign-off tool installed on this machine: `make test` runs
`signoff run signoff/bogret.toml`, which simulates every bench at the corners of the locked limits
file (signoff/bogret.limits.toml, an unchanged copy) and holds each figure to its row. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item
is on the list of unmet figures and unbuilt parts, signoff/pending, which CI prints.

It also needs xschem, ngspice, Magic, KLayout (with its Python module), netgen, yosys (with
read_slang), Icarus Verilog, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

## Results

Every figure is from a simulation of the schematic netlists (nothing is drawn, so nothing is
extracted, and no model exists yet). "CI" is the whole `signoff run` of `.ci/run` on a clean
clone of commit 3eed454 on this machine (2026-12-25), which prints the same table in
build/signoff/bogret/spec/table.md; "dev" is a `signoff sim` run of the same design on a
development tree. Unmet rows stand in signoff/pending with their reasons.

| row | figure | limit | corner | run | status |
|---|---|---|---|---|---|
| function_tt | 0 wrong bits (33 reads) | 0 | tt | CI | met |
| function | 0 wrong bits at tt and ff; at fs, sf and ss the run stops with timestep too small (384, 754 and 768 ns) during a write's lift | 0 | all five | CI | **missed** |
| access_time | 4.363 ns at ss 85 C (that run had 8 wrong bits); at ss -40 C no figure (the run stops); 2.701 ns at tt | at most 5 ns | ss, -40 and 85 C | CI | **missed** |
| wake_time | no figure at ss (the run stops); 8.31 ns at tt, 6.84 ns at ff | at most 10 ns | ss | CI | **missed** |
| read_energy | 2.89 pJ | at most 3 pJ | tt | CI | met on the schematic (extracted not yet) |
| write_time | worst of 40: tt 1.013, ff 0.671, fs 0.727 ns; sf 3.707 ns; ss 8 of 40 not written in the lift, the rest up to 4.896 ns | at most 2.0 ns | all five, 40 samples | CI | **missed** |
| read_snm | 137.85 mV worst of 80 (85 C) | at least 100 mV | ff, -40 and 85 C, 40 samples | CI | met |
| hold_snm | 237.16 mV worst at -40 C; at 85 C 284.73 mV worst of 35, and 5 samples settle in a collapsed state (VS 0.75 V, VGA 0.38 V, word lost) | at least 100 mV | ss, -40 and 85 C, 40 samples | CI | **missed** |
| standby_current | 96.44 nA (all 0; checkerboard 92.36, all 1 88.53); array 60.07, columns 7.11, latches 10.25, control 19.01 nA; VGA 407 mV | at most 100 nA | ff | CI | met |
| clamp_startup | tt 4.15, sf 4.73 ns; at ff and fs VS is below 90% of its settled level at 2.5 us (VGA's time constant) | at most 1000 ns | all five | CI | **missed** |
| entry_time_stretch | no figure at ss (the entry run stops in row 3's write lift); 4.15 ns at tt | at most 30 ns (stretch) | ss | CI | stretch, not measured |
| access_time_stretch | 4.363 ns at ss 85 C | at most 3.5 ns (stretch) | ss | CI | stretch, missed |
| sequencer_reset | 0 unknown outputs | 0 | no corner (Icarus) | CI | met |
| cases (project row) | 0 wrong bits at tt and ff; at ss the run stops with timestep too small (523 ns) | 0 | tt, ss, ff | CI | **missed** |
| standby_order (project row) | 0 ordering errors at tt, ss, ff, sf, fs; READY 5.41 (tt), 7.44 (ss), 4.51 ns (ff) after release | 0 | all five | dev (`stbyctl --corner tt,ss,ff,sf,fs` on the final tree; added after the CI run) | met on the schematic |
| model_*, sequencer_bench, sequencer_routed, sequencer_*_slack | not built | | | | pending |

Design gates (outside CI): doc/gates/leakage.rst (the standby ledger), doc/gates/wmargin.rst,
doc/gates/header.rst. The crossings of the ranges: doc/crossings.rst. Design failures met on the
way: doc/failures.rst. The review table: doc/design_review.rst.

## Benches

Cost is one run's time on one core, from development runs on this machine with other jobs
beside them. CI runs each bench at the corners, temperatures and samples of its rows, and a
bench with no row not at all.

| bench | what it measures | figures | runs in CI | core-min a run | core-min in CI |
|---|---|---|---|---|---|
| func | whole macro at 50 MHz from the asleep DC solution (inverse stored): a read on the release from the long sleep, then the checkerboard and its inverse, each written to all words, kept through a one-cycle sleep and read on the release and after (68 edges) | errors, access_t_ns, wake_t_ns, wake_long_t_ns, read_e_pj, reads, vddp_sleepN_mv, vddp_releaseN_mv, vddp_above_vdd_mv | 7 (tt, ss, ff, sf, fs, ss at -40 C again for access_time, ss at 85 C) | about 30 (runs through); 5-13 where it stops | about 130 (tt, ff and ss 85 C run through; fs, sf and both ss -40 C runs stop early) |
| cases | whole macro from the asleep DC solution (checkerboard): every word after the long sleep, a write on the release edge (not performed) and its word read back, all-0 and all-1 words with their neighbours, 0 then 1 read in every column, sleeps of one, two and three cycles (37 edges) | the same as func | 3 (tt, ss, ff) | 12.5-14 | about 35 |
| write1 | one row with rowctl, wldrv, liftgen and sixteen columns from a DC start: a 1 over a 0 among fifteen 0s, and all 1s | t_ns, t_one_ns, t_all_ns, vlift_mv, droop_mv, vs_lift_mv, vddp_min_mv, errors | 200 (five corners x 40 samples) | 0.4-0.6 | about 100 |
| rsnm | read butterfly with the row switch and the footer under an all-zero read, WL at the read level | snm_mv, vs_read_mv, vga_read_mv, wl_read_mv, vs_read_max_mv | 80 (ff, two temperatures x 40 samples), and 80 more for the planted fault | 0.06 | about 10 |
| hsnm | hold butterfly at the settled clamp level from the row's own standby solution, and at the start-up peak with VDDP up | snm_mv, snm_settled_mv, snm_peak_mv, vs_settled_mv, vga_settled_mv, vs_peak_mv | 80 (ss, two temperatures x 40 samples) | 0.35 | about 28 |
| entry | the whole array: a write lift on row 3, an entry, a wake, a second entry run to 2.5 us | settle_ns, vs_end_frac, vs_settled_mv, vga_mv, vs_peak_mv, wake_ns, vsb_vs_min_mv, vsb_vs_max_mv, errors | 5 (every corner) | 2.5-5 | about 35 (the ss run met its 20-minute limit in CI) |
| standby | whole macro asleep, CLK low: DC solution with node sets, then a 120 ns transient, for checkerboard, all 0 and all 1 one after another | i_na (the highest), i_dc_na, i_cb_na, i_zero_na, i_one_na, i_arr_na, i_col_na, i_lat_na, i_ctl_na, vs_mv, vga_mv, vddp_mv, errors | 1 (ff) | 3-5.5 | about 5 |
| stbyctl | standby controller with its header and a kit-device VDDP load: wake from the settled standby state, entry, releases during an entry | order_errors (project row standby_order), wake and entry times, READY time | 5 (every corner) | 0.2 | about 1 |
| seq_reset | Icarus reset test of rtl/seq.sv | unknown_outputs | 1 | under 0.1 | under 0.1 |
| rowread (bogret_core) | the drawn row (rowcrit, extracted RC) reading sixteen 0s through its own WL driver and a row NOR; far bit BL15 with precharge, sense input stage and column load | trip_t_ns (row_read), wl_t_ns, bl100_t_ns, swing_mv, vs_mv, wl_read_mv, a_max_mv | 3 (tt, ss, ff) | about 0.1 | about 0.3 |
| rules (bogret_core) | layout/rules.py on the GDS of rowcrit, colcrit and footer: N+ to substrate tie distance and the space beside wide metal | lu_b_max_um (tie_distance), lu_b_errors, wide_space_errors (wide_metal_space) | 1 (no corner), and 1 more for the planted fault | under 0.1 | under 0.1 |

CI (`.ci/run` on a clean clone of 3eed454 with an empty HOME, 8 cores, 2026-12-25): **55 minutes**
of wall time, over the aim of 45. pytest passed (24 tests), the planted fault
(tests/faults/n11_ratio2.patch) was caught by rsnm, and `signoff run` ended SIGNOFF FAIL because
two rows that failed there, hold_snm and cases, were not yet on signoff/pending. Both are listed
now with the figures above; every other failing item of that run was on the list. A second whole
run was not made. The time goes to func:
seven runs of about 30 core-minutes with the 200 ps step that the merged write path needs, of
which the runs at fs, sf and ss -40 C stop early. The entry run at ss also ran into its 20-minute
limit in that CI run, looping after its transient had stopped; the loop is bounded since.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/ | levels above the leaves: row, column, decoder, array, bogret |
| rtl/, flow/ | the sequencer in SystemVerilog and its yosys synthesis script |
| benches/ | ngspice benches, their generators and measurement scripts |
| signoff/ | sign-off configuration, the locked limits copy, pending list |
| tests/ | pytest tests of the measurement code, the sequencer's reset test, planted faults |
| doc/ | design gates, crossings, design review table, design failures |
