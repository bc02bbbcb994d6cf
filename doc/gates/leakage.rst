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

Standby budget from the table, and what the standby bench found
-----------------------------------------------------------------
The array's line (55 nA of the 100 nA row) written as off paths x width x off-current, ff 1.32 V
85 C, from the rows above (hand arithmetic on this table, not a simulation):

- each cell has one off PMOS at Vgs = 0 (P11 in a stored 0, P12 in a stored 1): 0.15 um at
  L = 0.5 um, 805 pA/um -> 0.12 nA; at L = 0.13 um it was 0.70 nA, 256 cells 180 nA (R10);
- each cell has one off NMOS of its inverters with the clamp lifting its source: taken from the row
  "source lifted, gate and body at 0" (about 0.1-0.2 nA/um at 100-200 mV): N11 0.45 um or N12
  0.30 um -> 0.03-0.09 nA; the access device of a stored 0 (BL at VDD) 0.15 um -> about 0.02 nA;
- about 0.16-0.18 nA a cell, 256 cells about 44 nA: inside the 55 nA line, so the array's PMOS
  sources stay on VDD (no VDDA rail; R10's decision, on this estimate).

The standby bench (benches/standby.sp, whole macro, ff, three stored patterns) disagrees: the
array draws 186-199 nA (11.6 nA a row), the whole macro 246.5 nA (doc/failures.rst). Two terms of
the estimate were wrong: a cell's off NMOS has its gate on the other storage node, which sits at
VS, so it sees Vgs = 0 with only body effect (the "gate at 0" row is the wrong row: at VS = 0.3 V
N11 still leaks 0.23 nA and N12 0.15 nA), and each row's ground stack leaks 10-13 nA out of VS at
ff, so VS settles at 78-86 mV, not near 0.3 V. The decision on VDDA is therefore reopened
(standby_current is pending).
