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
set beside the standby bench's split (``standby --corner ff``, all 0, the worst word: 94.78 nA).
Gate currents are the on devices' gate area x 4836 pA/um2 (NMOS) or 435 pA/um2 (PMOS). Where the
macro's own operating point gave a device's current, that figure is in the last column.

Input latches (seven, CLK low; six hold 0 and the SLEEP latch holds 1):

- off NMOS stacks: clock inverter, master input, master keeper, slave input, slave keeper: 5 x
  0.15 um x 401 pA/um = 0.30 nA;
- off PMOS: master inverter 0.15/1.0 um, 0.06 nA; Q stage 0.3/0.3 um, about 0.3 nA;
- on NMOS gates: six of 0.15/0.13 um, 6 x 0.094 = 0.57 nA;
- about 1.23 nA a latch; measured 1.39 nA (D = 0) and 1.28 nA (D = 1) alone, 9.73 nA for the seven
  in the bench, against the budget's 8.4 nA.

Control (stbyctl with the header, and liftgen, 18.67 nA in the bench):

- header, two stacked 40/0.3 um PMOS: 7.6 nA (the macro's operating point);
- header gate pull-down, two stacked 4 um NMOS: 4 x 0.48 nA = 1.9 nA;
- ISO's loads, about 50 keeper and clamp NMOS gates on in standby: 2.1 nA through ISO's driver;
- VDDP sense PMOS 6/0.13 um, on with its gate on the collapsed VDDP: 0.59 nA of gate current and
  0.53 nA through the sense stack;
- output drivers off in standby (READY, RST_N 0.6/0.3 um, STBY_N 1/0.3 um): about 1.2 nA;
- the rest of the FSM, eleven gates with stacked or long off devices: about 3 nA;
- liftgen's PMOS from VDDP: 1.9 nA;
- about 18.3 nA against the budget's 6 nA for stbyctl with the header and 4 nA for the FSM: the
  header alone is above its line, and a smaller header slows the wake (READY at ss).

Columns (sixteen, 7.07 nA in the bench, 0.44 nA a column through the precharge PMOS):

- write driver's output stack, three 0.9 um NMOS off: 0.9 x 228 pA/um = 0.21 nA (0.195 nA
  measured);
- write driver's 1/0.13 um output PMOS on with its gate on the collapsed VDDP: 0.09 nA of gate
  current;
- sixteen cells' access devices (0.45/0.5 um, gate at 0, drain at VDD): 9 pA each, 0.15 nA;
- against the budget's 4 nA: the write driver's stack is sized for the write of a 0 and stays.

Array (cells, row controllers, WL keepers; 59.31 nA in the bench, VS 618 mV, VGA 405 mV): the
clamp's level follows the array's own current through RGA, so the array's line is the bench's
figure and not a sum of off paths. At VS = 0.6 V a cell's off PMOS (P11 0.15/0.5 um for a stored 0,
P12 0.15/1.0 um for a stored 1) carries most of it: 0.12 and 0.06 nA at full drain voltage.

What the first cut's estimate missed (standby_current attempt 1, doc/failures.rst): a cell's off
NMOS has its gate on the other storage node, which sits at VS, so it sees Vgs = 0 with body effect
only, and each row's ground stack drained VS while it was off at Vgs = 0.
