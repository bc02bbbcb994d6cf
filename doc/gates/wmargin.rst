Write-margin gate
=================

What it measures (R1): the static margins of the lifted-source write on one bitcell (N11 0.45/0.13,
N13 0.15/0.13, P11 0.15/0.5, N12 0.30/0.13, P12 0.15/0.5), each cell's loop broken by a source on
one storage node, VS at VLIFT = VDD (liftgen passes VDDP), WL at VDD, VSB at ground, the bitline
driven by a write driver (wdrv)::

    signoff sim doc/gates/gates.toml wmargin --corner sf,ss --samples 40 -j 2 --out build/gates
    signoff sim doc/gates/gates.toml wmargin --corner ff,fs --samples 40 -j 2 --out build/gates

``doc/gates/wmargin.sp`` is the deck; ``doc/gates/gates.toml`` names it as bench ``wmargin`` and
holds three gate rows (margin above 0 in every sample). Schematic, DC, sf and ss at 1.08 V and
-40 C (the gate's corners), ff and fs at 1.32 V and 85 C (the zero side's worst), 40 mismatch
samples each (one cell draw a run). Run on 2026-12-25.

- V_T2: INV2's trip (B = A).
- A_lift: A of a stored 0 (B held at VDD) with the row lifted and BL at 1, where the current N11
  and N13 push into A has fallen to 1 uA (A's 2 fF then moves 0.1 V in 0.2 ns). Both are NMOS
  sources, so A stalls near B - Vtn (with body effect); in DC it creeps on to 0.86-0.95 V by
  subthreshold current, which no write has time for.
- A0: A of a written 0 (B held at VDD) with the row lifted and BL driven to 0.

===============================  =================  =================  =================  =================
figure (mV), least .. greatest   sf, 40 samples     ss, 40 samples     ff, 40 samples     fs, 40 samples
===============================  =================  =================  =================  =================
V_T2                             516 .. 573         504 .. 557         460 .. 526         458 .. 523
A_lift (1 uA)                    491 .. 543         461 .. 511         874 .. 927         843 .. 894
A0                               233 .. 284         224 .. 275         435 .. 490         417 .. 473
VLIFT - V_T2                     507 .. 564         523 .. 576         794 .. 860         797 .. 862
A_lift - V_T2 (write of a 1)     **-65 .. -5**      **-81 .. -22**     367 .. 435         338 .. 407
V_T2 - A0 (a written 0 stays)    249 .. 325         245 .. 320         **-8 .. 69**       **6 .. 83**
BL of a written 0                66 .. 93           59 .. 86           137 .. 162         127 .. 152
===============================  =================  =================  =================  =================

What it sets:

- Lift level: VLIFT - V_T2 is over 0.5 V, but it is not the margin that flips the cell. A follows
  VS only through N11 (gate B) and N13 (gate WL), so a higher lift gains nothing at the slow cold
  corners; the level sets A0 (the zero margin), which is wide there and gone at ff and fs, where
  VLIFT = VDDP = 1.32 V through N11 holds a written 0's A at 0.42-0.49 V against a V_T2 of
  0.46-0.53 V (and the write driver leaves that bitline at 0.13-0.16 V).
- N11 / N13: the zero margin leaves room at sf and ss (V_T2 - A0 >= 245 mV), none at ff and fs;
  N11 stays at 0.45 um for the read margin at ff. A wider N11 would raise A_lift only by its
  subthreshold slope (an estimate, not simulated: some 20 mV for twice the width), short of the
  81 mV missing.
- Result: the write of a 1 misses in all 80 slow cold samples (A_lift below V_T2): with this cell
  and lift, no N11, N13 or lift level writes a 1 at 1.08 V and -40 C. A more skewed INV2 (N12
  0.6-1.0 um, P12 L 1-2 um; nominal runs, no mismatch) lowers V_T2 at sf only to 0.48-0.50 V (it
  floors near Vtn) and at ff to 0.38-0.41 V, under the written 0's A0 there; it closes neither
  side. The write1 bench agrees: at sf, 2 to 11 of 17 timed cells a sample reach 90% of VDD while
  the lift is on (none within 2 ns), at ss 1 of 34 in two samples.
