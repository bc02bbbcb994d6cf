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

## Results

@RESULTS@

## Use

    make          # netlists (xschem), sequencer gate netlist (yosys), func at typical: prints
                  # errors, access_t_ns, wake_t_ns, read_e_pj
    make test     # the same build, pytest, then `signoff run` on each configuration in signoff/

`make test` is what CI runs (`.ci/run`, which installs what it uses first).

The project needs `signoff`, the sign-off tool installed on this machine: `make test` runs
`signoff run signoff/bogret.toml`, which simulates every bench at the corners of the locked limits
file (signoff/bogret.limits.toml, an unchanged copy) and holds each figure to its row. Its last line
is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is
on the list of unmet figures and unbuilt parts, signoff/pending, which CI prints.

It also needs xschem, ngspice, yosys (with read_slang), Icarus Verilog, Python 3 with numpy and
pytest, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells, xschem schematics (one block a file, reasons for sizes beside the devices) |
| spice/ | levels above: row, column, decoder, array, bogret (SPICE; see each file's header for how it was written) |
| rtl/, flow/ | the sequencer in SystemVerilog and its yosys synthesis script |
| benches/ | ngspice benches, their stimulus generators and measurement scripts |
| signoff/ | sign-off configuration, the locked limits copy, pending list |
| tests/ | pytest tests of the measurement code, the sequencer's reset test, planted faults |
| doc/ | design gates (doc/gates/), design review table, design failures |
