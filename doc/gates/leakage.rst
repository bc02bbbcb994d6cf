Leakage gate
============

What it measures: off-current per um of width of single sg13_lv devices against L and W, stacks of
two and three, an NMOS with a lifted source (what the clamp gives a cell), and gate tunnelling of
an on device per um2. Run with the kit's models through the project's sign-off set-up::

    python3 doc/gates/leakage_deck.py          # writes doc/gates/leakage.sp (generated)
    signoff sim doc/gates/gates.toml leakage --corner ff --out build/gates   # and --corner tt

(``doc/gates/gates.toml`` includes the locked limits for the corners and names the deck as bench
``leakage``; it is not a sign-off configuration.) Figures are schematic (single devices, .op), ff = 1.32 V and 85 C, tt = 1.2 V and 25 C.
Run on 2026-12-24.

========  =======  =======  ==========================================  ============  ============
device    W (um)   L (um)   condition                                   ff (pA/um)    tt (pA/um)
========  =======  =======  ==========================================  ============  ============
NMOS      0.15     0.13     off, Vgs = 0, Vds = VDD                             3509         20.68
PMOS      0.15     0.13     off, Vgs = 0, Vds = VDD                             4711         13.61
NMOS      1.0      0.13     off, Vgs = 0, Vds = VDD                             1879         23.88
PMOS      1.0      0.13     off, Vgs = 0, Vds = VDD                             4259         42.04
NMOS      0.15     0.2      off, Vgs = 0, Vds = VDD                        1.048e+04         49.46
PMOS      0.15     0.2      off, Vgs = 0, Vds = VDD                             2867         18.63
NMOS      1.0      0.2      off, Vgs = 0, Vds = VDD                             5407         66.66
PMOS      1.0      0.2      off, Vgs = 0, Vds = VDD                             1013         12.67
NMOS      0.15     0.3      off, Vgs = 0, Vds = VDD                        2.309e+04         115.4
PMOS      0.15     0.3      off, Vgs = 0, Vds = VDD                             1590         11.33
NMOS      1.0      0.3      off, Vgs = 0, Vds = VDD                             9912         138.5
PMOS      1.0      0.3      off, Vgs = 0, Vds = VDD                            545.4         7.266
NMOS      0.15     0.5      off, Vgs = 0, Vds = VDD                        3.695e+04         216.6
PMOS      0.15     0.5      off, Vgs = 0, Vds = VDD                            805.1           5.6
NMOS      1.0      0.5      off, Vgs = 0, Vds = VDD                        1.312e+04         219.1
PMOS      1.0      0.5      off, Vgs = 0, Vds = VDD                            333.4         4.672
NMOS      0.15     1.0      off, Vgs = 0, Vds = VDD                        3.995e+04         296.6
PMOS      0.15     1.0      off, Vgs = 0, Vds = VDD                            372.5         2.721
NMOS      1.0      1.0      off, Vgs = 0, Vds = VDD                        1.198e+04         250.2
PMOS      1.0      1.0      off, Vgs = 0, Vds = VDD                              192         2.999
NMOS      1.0      0.13     stack of 2, all gates off                          400.8         5.681
PMOS      1.0      0.13     stack of 2, all gates off                           1186         11.45
NMOS      1.0      0.13     stack of 3, all gates off                          228.2         3.646
PMOS      1.0      0.13     stack of 3, all gates off                          694.3         7.006
NMOS      1.0      0.13     source lifted 100 mV, gate and body at 0           135.9         2.003
NMOS      1.0      0.13     source lifted 200 mV, gate and body at 0            18.6         1.121
NMOS      1.0      0.13     source lifted 300 mV, gate and body at 0           10.75         1.085
NMOS      1.0      0.13     source lifted 400 mV, gate and body at 0           10.23         1.084
NMOS      1.0      1.0      gate current, on at VDD (pA/um2)                    4836         509.8
PMOS      1.0      1.0      gate current, on at VDD (pA/um2)                   434.7         79.95
========  =======  =======  ==========================================  ============  ============

Standby ledger
--------------

Each always-on line is written as off paths x width x the table's current (ff, 1.32 V, 85 C), and
set beside the standby bench's split (``standby --corner ff``, all 0, the worst word: 95.30 nA).
Gate currents are the on devices' gate area x 4836 pA/um2 (NMOS) or 435 pA/um2 (PMOS). Where the
macro's own operating point gave a device's current, that figure is in the last column. Device
figures below come from an operating point of the cell alone in its standby state (``.op`` at ff,
85 C, each device's drain and gate currents printed), with the bench's loads as ideal capacitors.

Input latches (seven, CLK low; six hold 0 and the SLEEP latch holds 1) and the clock gate:

- off NMOS stacks: clock inverter, master input, master keeper, slave input, slave keeper, 0.12 to
  0.16 nA each; a 0.15 um NMOS leaks more than a 0.20 um one (0.53 against 0.43 nA alone, 0.16
  against 0.12 nA as a stack of two), so the master and the slave keeper, which are not on the CLK
  to Q path, are 0.2 um;
- off PMOS: master inverter 0.15/1.0 um, 0.05 nA; Q stage 0.3/0.3 um, 0.26 nA;
- on NMOS gates: about 0.01 nA each for 0.15-0.2 um;
- inlat alone: 1.29 nA with D = 0 (1.39 nA at 0.15 um), 1.29 nA with D = 1; inlat_s with
  D = Q = 1: 1.44 nA, which includes QI's off stack (the power-up fix);
- in the bench: 9.82 nA for the seven latches and clkgate, against the budget's 8.4 nA.

Control (stbyctl with the header, and liftgen, 18.31 nA in the bench). stbyctl alone draws
16.69 nA in its standby state:

- header, two stacked 40/0.3 um PMOS: 7.57 nA of channel and 0.23 nA of gate current;
- header gate pull-down, two stacked 4 um NMOS: 1.74 nA (its pull-up is 1 um, because at 2 um
  its gate tunnelled 0.34 nA);
- ISO's pull-down, two stacked 2 um NMOS: 0.87 nA;
- output and driver stages with one off device each (STBY_N 0.78, STBY 0.64, H2 0.66, HON 0.61,
  SBN 0.59, READY 0.42, RST_N 0.42, H1 0.37, NR 0.31 nA): 4.8 nA;
- VDDP sense: the 4 um PMOS on with its gate on the collapsed VDDP, 0.40 nA of gate current and
  0.43 nA through the sense stack;
- the rest (ID1, ISOD, E1, STBYD): about 0.4 nA;
- in the macro ISO also carries the gate current of about 50 keeper and clamp NMOS (about 2 nA),
  and liftgen's PMOS from VDDP draws 1.9 nA;
- about 18 nA against the budget's 6 nA for stbyctl with the header and 4 nA for the FSM: the
  header alone is above its line. Per micron a PMOS's off-current and drive fall together from
  L = 0.3 to 1 um (545, 333, 192 pA/um at 0.3, 0.5, 1.0 um), so no length buys a better ratio,
  and every FSM stage that switches at a wake keeps its one off device.

Columns (sixteen, 7.11 nA in the bench, 0.44 nA a column through the precharge PMOS; one column's
operating point gives 0.35 nA in the precharge PMOS without the cells):

- write driver's output stack, three 0.9 um NMOS off: 0.9 x 228 pA/um = 0.21 nA (0.195 nA
  measured);
- write driver's 1/0.13 um output PMOS on with its gate on the collapsed VDDP: 0.095 nA of gate
  current;
- sense stage and Q clamp: about 0.03 nA of gate current;
- sixteen cells' access devices (0.45/0.5 um, gate at 0, drain at VDD): 9 pA each, 0.15 nA;
- against the budget's 4 nA: the write driver's stack is sized for the write of a 0 and stays.
  Every bitline is held at VDD in standby, so each column keeps a full-VDD off stack and sixteen
  access devices; only a bitline left to settle below VDD in standby would cut both.

Array (cells, row controllers, WL keepers; 59.31 nA in the bench, VS 618 mV, VGA 405 mV): the
clamp's level follows the array's own current through RGA, so the array's line is the bench's
figure and not a sum of off paths. At VS = 0.6 V a cell's off PMOS (P11 0.15/0.5 um for a stored 0,
P12 0.15/1.0 um for a stored 1) carries most of it: 0.12 and 0.06 nA at full drain voltage.

Row controllers: GN is held low in standby by MGN3 (0.15/0.13 um, gate on STBY), so that VDDP's
collapse cannot pull VS down through MGA's gate. Its gate current is 0.0195 um2 x 4836 pA/um2 =
0.09 nA a row, 1.5 nA for sixteen, drawn from STBY's driver (control). The start-up's devices sit
on the collapsed VDDP and add nothing. ``standby --corner ff`` with it: 94.19 nA (all 0), array
59.65, columns 6.23, latches 9.82, control 18.50 nA.

What the first cut's estimate missed (standby_current attempt 1, doc/failures.rst): a cell's off
NMOS has its gate on the other storage node, which sits at VS, so it sees Vgs = 0 with body effect
only, and each row's ground stack drained VS while it was off at Vgs = 0.

Inputs held high: the standby bench also runs each word with every input but SLEEP and CLK at
VDD. The six input latches of EN, WE and A are cleared while STBY is high, so their outputs hold
no gate of the cleared VDDP domain at VDD (about 0.3 nA a NAND2 input at ff before the clear), and
a latch whose master follows a high input draws about 0.18 nA more than one at 0 (inlat alone at
ff: 1.40 against 1.22 nA). rowctl's LN pull-ups (0.3 and 0.5 um) and GN hold PMOS (2 um) and
stbyctl's wake pull-downs (STBY 2 x 2.4 um, ISO and the header gate 2 x 2.5 um) were made smaller
for the same reason; doc/failures.rst gives the runs.
