# Bogret

Bogret is a 256-bit (16 words x 16 bits) retention SRAM hard macro for a duty-cycled low-power
radio, on IHP SG13G2 with the sg13_lv devices. It holds calibration and link state while the radio
sleeps: its main figure is the whole macro's standby current (at most 100 nA at fast, 1.32 V,
85 C). Supply 1.08 to 1.32 V, -40 to 85 C, 50 MHz, no trim.

The cell is a five-transistor single-ended cell with asymmetric drivers. Each row has a
driver-source controller (rowctl) that holds the row's NMOS source nodes at ground for a read,
lifts them for a write, and in standby clamps them with a diode-connected NMOS after a start-up
pull-up that ends itself on a sensed level.

This is a first cut on transistors (schematic level). Nothing is drawn yet; see "Status" for what
runs and what is open.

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

Always on (VDD): bitcells, rowctl, wordline keepers, precharge, the write driver's output stack,
the seven input latches, stbyctl. Switched (VDDP, behind stbyctl's stacked PMOS header): decoder
and wordline drivers, liftgen, sense stage and output latch, write-driver predrivers and the
sequencer (rtl/seq.sv, synthesised to the kit's standard cells by `make`).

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

It also needs xschem, ngspice, yosys (with read_slang), Icarus Verilog, Python 3 with numpy and
pytest, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

## Results

Every figure below is from a simulation of the schematic netlists (no block is drawn, so nothing
is extracted yet, and no model exists yet). "Run" names the `signoff sim` command that made it on
this machine on 2026-12-25; CI's `signoff run` repeats every row at its corners and prints the
same table (build/signoff/bogret/spec/table.md). Unmet rows stand in signoff/pending with their
reasons.

| row | figure | limit | corner | made by | status |
|---|---|---|---|---|---|
| function_tt | 0 wrong bits (44 reads: checkerboard, inverse, all-0 and all-1 words, neighbours, four sleeps after the power-up, a write on a release edge not performed) | 0 | tt | `func --corner tt --at temp=25`, schematic (33 min) | met on the schematic |
| function | 0 wrong bits at tt and ff; at ss and sf, -40 C the run stops (timestep too small); an ss run without rshunt gave 352 wrong bits (the writes of 1 fail) | 0 | all five | `func`, first whole CI run and `func --corner ss --at temp=-40`, schematic | **missed** |
| access_time | 20 ns at ss, -40 C (wrong reads count a full cycle); 1.98 ns at tt | at most 5 ns | ss, -40 and 85 C | `func`, schematic | **missed** |
| wake_time | 20 ns at ss, -40 C (wrong reads); 5.71 ns at tt | at most 10 ns | ss | `func`, schematic | **missed** |
| read_energy | 1.17 pJ | at most 3 pJ | tt | `func --corner tt --at temp=25`, schematic | met on the schematic |
| write_time | worst of 40: 1.83 ns tt, 0.81 ns ff, 0.91 ns fs; at ss and sf the 1 is not written (no figure in 80 samples, up to 34 wrong cells a sample) | at most 2.0 ns | all five, 40 samples | first whole CI run (`signoff run`), schematic | **missed** |
| read_snm | 134.5 mV worst of 80 (ff 85 C, sample 19) | at least 100 mV | ff, -40 and 85 C, 40 samples | first whole CI run (`signoff run`), schematic | met on the schematic |
| hold_snm | 278.5 mV worst of 80 (ss -40 C, sample 23) | at least 100 mV | ss, -40 and 85 C, 40 samples | `hsnm --corner ss`, schematic | met |
| standby_current | 246.5 nA (all 1s; checkerboard 239.9, all 0 234.2); 5.9 nA at tt (checkerboard) | at most 100 nA | ff | `standby --corner ff`, schematic | **missed** |
| clamp_startup | 2.02 (ff) to 4.13 ns (ss) | at most 1000 ns | all five | `entry --corner C`, schematic | met |
| entry_time_stretch | 4.13 ns | at most 30 ns (stretch) | ss | `entry --corner ss`, schematic | met |
| sequencer_reset | 0 unknown outputs | 0 | no corner (Icarus) | `seq_reset` | met |
| model_*, sequencer_bench, sequencer_routed, sequencer_*_slack | not built | | | | pending |

Own benches without a row: stbyctl (entry and wake orderings, release during entry) prints
order_errors 0 at tt, ss, ff, sf and fs, release to READY 5.25 ns (tt), 7.13 ns (ss), 4.57 ns
(ff). Design gates (outside CI): doc/gates/leakage.rst, doc/gates/wmargin.rst,
doc/gates/header.rst. Design failures met on the way: doc/failures.rst; the review table:
doc/design_review.rst.

CI (`.ci/run` on a clean clone with an empty HOME, 8 cores), first whole run on 2026-12-25 (commit
8026c43, before the sequencer's write-data latch fix): SIGNOFF OPEN (every failing item on
signoff/pending), exit 0, **85 minutes** wall time, against an aim of 30 minutes: func takes about
35 minutes a corner, write1 runs 200 mismatch samples (about 4 minutes each at ss), and standby's
three-copy operating point takes 28 minutes. The planted fault (tests/faults/n11_ratio2.patch) was
caught. In that run func at tt, fs and ss 85 C had 48 wrong bits from the write-data latch race,
fixed since (func at tt: 0 wrong bits); the whole CI has not been rerun on the fix.
