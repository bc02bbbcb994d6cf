Write-margin gate
=================

The gate asks whether the cell written 1 over a 0 stands clear of its own INV2 trip while the row
is lifted, in a real write. It runs one row with liftgen, rowctl, wldrv, the footer and sixteen
columns (the write1 slice with one 1 among fifteen 0s), from a DC start through the sequencer's
order (precharge off, WDEN, LIFT, WL), and reads A of the written cell (bit 7) and of a written 0
(bit 6) 1 ns after WL rises through 50%. After the transient each of the two cells has its A
forced by a source for a DC sweep of its own INV2 with VSB grounded, so the trip and the levels
come from the same mismatch draw::

    signoff sim doc/gates/gates.toml wmargin --corner sf,ss --samples 40 -j 1 --out build/runs/g1
    signoff sim doc/gates/gates.toml wmargin --corner ff,fs --samples 40 -j 1 --out build/runs/g2

``doc/gates/wmargin.sp`` is the deck. ``doc/gates/gates.toml`` holds the gate's two rows: A at
least 100 mV above V_T2 (enough for N12 to take B's 2 fF down within the lift) and a written 0's
A below its trip. Schematic, 40 mismatch samples a corner, one run about 19 s.

- V_T2: INV2's trip of the written cell (B = A).
- A_lift: A of the cell written 1, 1 ns after WL.
- A0: A of a written 0 at the same time.
- VS: the lifted source node at the same time.

=================================  =================  =================  =================  =================
figure (mV), least .. greatest     sf, 40 samples     ss, 40 samples     ff, 40 samples     fs, 40 samples   
=================================  =================  =================  =================  =================
V_T2                               493 .. 533         488 .. 525         405 .. 448         409 .. 452       
A_lift                             520 .. 541         517 .. 549         1317 .. 1318       1310 .. 1315     
A0                                 215 .. 259         204 .. 250         334 .. 373         331 .. 362       
VS                                 626 .. 642         631 .. 654         593 .. 616         562 .. 591       
A_lift - V_T2 (write of a 1)       **2 .. 35**        **21 .. 38**       869 .. 913         859 .. 905       
V_T2 - A0 (a written 0 stays)      232 .. 319         238 .. 324         56 .. 88           67 .. 111        
=================================  =================  =================  =================  =================

We read it as follows.

- At ss and sf the written cell's A stands only tens of millivolts above its trip, so B falls in
  nanoseconds (write1: 4.1-5.2 ns at ss where the 1 is written at all). A is held near WL - Vtn,
  and WL sits at VDDP, which the lift current pulls down to 0.93-0.96 V. A higher VS does not
  help once it is above A.
- At ff and fs the written cell has flipped within 1 ns (A_lift is VDD). A written 0 keeps its
  least margin at ff and fs, where VS at about 0.6 V through N11 holds A0 near 0.35 V; it is wide
  at ss and sf, so the lift level is not what limits the write of a 1 there.
- Development runs of write1 at ss with the wordline driver on an ideal source (not the product):
  at 1.32 V, the highest gate voltage allowed, 10 of 10 samples write in 0.97-1.04 ns, and at
  VDD + 0.12 V in 1.37-1.53 ns. A write-only WL level above the drooped VDDP is therefore the
  lever, but at ff and fs VDD is already 1.32 V, so a boost above VDD needs to know the supply.
