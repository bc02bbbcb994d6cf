Header gate
==========================================================  ====================  ====================
figure                                                      ff                    ss
==========================================================  ====================  ====================
off-current into VDDP, VDDP = 0 (nA)                        8.26                  0.0047
gate current of the off header (nA)                         0.24                  0.0045
on-resistance at 1 mA (ohm)                                 241                   385
read droop, 3 ns read, CDEC = 1 / 3 / 8 pF (mV)             55 / 52 / 42          81 / 74 / 56
read droop, 1 ns read, CDEC = 1 / 3 / 8 pF (mV)             147 / 109 / 72        212 / 147 / 94
SLEEPQ 50% to VDDP 90%, CDEC = 1 / 3 / 8 pF (ns)            2.3 / 3.9 / 7.7       3.4 / 5.5 / 10.9
SLEEPQ 50% to READY 50%, CDEC = 1 / 3 / 8 pF (ns)           2.9 / 3.5 / 5.4       5.7 / 6.2 / 9.2
peak header current in the ramp, CDEC = 3 pF (mA)           2.27                  1.21
lowest VDDP, 3 ns read at READY, CDEC = 1 / 3 / 8 pF (V)    1.25 / 1.13 / 1.00    0.99 / 0.99 / 0.89
==========================================================  ====================  ====================

What they decide:

- Header size. 40 um, L = 0.3 um, two stacked, leaks 8.5 nA at ff and 85 C (channel and gate),
  about a twelfth of the macro's 100 nA standby limit, and gives 385 ohm at ss. A 3 ns read's
  0.31 mA then costs about 0.1 V in steady state (74 mV with 3 pF): the header's resistance, not
  the decoupling, sets the droop of a long read. Halving it takes twice the width and twice the
  leakage (17 nA): keep 40 um unless func's access time at ss shows the droop costs more than its
  margin.
- Decoupling 3 pF. The decoupling sets the droop of a short read: a 1 ns read droops 212 mV with
  1 pF, 147 mV with 3 pF, 94 mV with 8 pF at ss. But 8 pF slows the ramp to 10.9 ns and READY to
  9.2 ns at ss, which leaves no time for a read inside the 10 ns wake limit. 3 pF it is.
- Wake. With 3 pF READY comes 6.2 ns after SLEEPQ at ss, so a read issued at READY has about
  3.8 ns of the 10 ns wake limit; the ramp grows with the decoupling (3.4 / 5.5 / 10.9 ns to 90%),
  so the header's resistance into CDEC sets it, after the driver chain's delay.
- READY senses VDDP ahead of the decoupling's 50 ohm: with 8 pF READY comes before VDDP reaches
  90% (9.2 ns against 10.9 ns at ss) and the read issued at READY sees VDDP at 0.89 V.

The decoupling in the macro
---------------------------

The 3 pF is now a 45 x 45 um MIM capacitor (3.04 pF, 2025 um2) inside stbyctl, on VDDP, so it is
off with the domain and its leakage is gone in standby. The deck was rerun with kit devices in
place of the ideal stand-ins: the domain as 1 pF of cparasitic and a 20 kohm rppd resistor, each
read as an rppd resistor switched by an NMOS (about 0.3 mA at 1.2 V), and the ramp through
stbyctl with its own capacitor. ``signoff sim doc/gates/gates.toml header``, schematic:

==========================================================  ====================  ====================
figure                                                      ff                    ss
==========================================================  ====================  ====================
off-current into VDDP, VDDP = 0 (nA)                        8.26                  0.0047
on-resistance at 1 mA (ohm)                                 241                   385
read droop, 3 ns read, MIM 1 / 3 / 8 pF (mV)                79 / 77 / 65          63 / 59 / 44
read droop, 1 ns read, MIM 1 / 3 / 8 pF (mV)                72 / 57 / 35          51 / 37 / 21
SLEEPQ 50% to VDDP 90%, stbyctl's 3 pF (ns)                 3.64                  6.08
SLEEPQ 50% to READY 50% (ns)                                4.51                  7.48
lowest VDDP, 3 ns read at READY (V)                         1.23                  1.01
==========================================================  ====================  ====================

The switched-resistor read draws less than the ideal current source did where VDDP sags, so its
droops are smaller than the table above; the ramp and READY are slower than with the ideal
decoupling behind 50 ohm, because the MIM now sits on VDDP itself and the header gate's pull-down
is 4 um instead of 6 um.

The 3 pF was then cut to 0.60 pF (a 20 x 20 um MIM) so that READY comes within about 5 ns of the
release at ss. ``stbyctl --corner ss`` (schematic): VDDP at 90% 3.18 ns after the release (6.04 ns
with 3 pF), READY 4.92 ns, lowest VDDP under the bench's read 1.004 V (1.0085 V with 3 pF). The
cost is a VDDP overshoot of 17-20 mV above VDD at the header's turn-off in ``cases`` at tt and ff
(under 5 mV with 3 pF), listed as vddp-entry-overshoot.
