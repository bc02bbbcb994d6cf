#!/usr/bin/env python3
"""Static noise margin of a bitcell butterfly: Seevinck's largest square.

Reads butterfly files written by a deck with ngspice `wrdata FILE v(B) v(A)`
after two DC sweeps, four columns a row:
    A_swept  B_out   (curve 1: INV2, B = f(A))
    B_swept  A_out   (curve 2: INV1 with the access device, A = g(B))
Both curves are drawn in the (A, B) plane. A square with sides parallel to the
axes that fits inside a lobe has its diagonal on a line A - B = const; on such a
line the side equals the difference in A (or B) between the two curves. So with
u = A - B and s = A + B, side(u) = |s1(u) - s2(u)| / 2, and the largest square of
a lobe is the largest side over that lobe (E. Seevinck, F. List, J. Lohstroh,
"Static-noise margin analysis of MOS SRAM cells", 1987). The SNM of the cell is
the smaller of its two lobes; a butterfly with one lobe (monostable) has SNM 0.

Usage: snm.py [FILE ...]   (relative names and the default glob
butterfly_*.dat are taken in $SIGNOFF_DIR when it is set). Prints one line
`snm_<stem>_mv = N` a file and `snm_mv = N`, the worst of all files.
Exits non-zero on a missing, empty or garbled file.
"""
import glob
import os
import sys

import numpy as np


def read_butterfly(path):
    """Return (curve1, curve2) as (A, B) point arrays from a 4-column file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise ValueError(f"{path}: cannot read butterfly data ({err})") from err
    if data.shape[0] < 10 or data.shape[1] != 4:
        raise ValueError(f"{path}: expected >= 10 rows of 4 columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    a1, b1, b2, a2 = data.T
    return np.column_stack([a1, b1]), np.column_stack([a2, b2])


def lobe_squares(curve1, curve2, points=4001):
    """Largest square side (V) in each lobe: (positive lobe, negative lobe)."""
    u1 = curve1[:, 0] - curve1[:, 1]
    s1 = curve1[:, 0] + curve1[:, 1]
    u2 = curve2[:, 0] - curve2[:, 1]
    s2 = curve2[:, 0] + curve2[:, 1]
    # both curves fall monotonically, so u is monotonic along each; sort for interp
    o1 = np.argsort(u1)
    o2 = np.argsort(u2)
    u1, s1, u2, s2 = u1[o1], s1[o1], u2[o2], s2[o2]
    lo = max(u1[0], u2[0])
    hi = min(u1[-1], u2[-1])
    if not hi > lo:
        raise ValueError("butterfly curves do not overlap")
    u = np.linspace(lo, hi, points)
    d = np.interp(u, u1, s1) - np.interp(u, u2, s2)
    pos = float(d.max()) / 2 if d.max() > 0 else 0.0
    neg = float(-d.min()) / 2 if d.min() < 0 else 0.0
    return pos, neg


def snm(curve1, curve2):
    """Seevinck SNM (V): the smaller lobe's largest square."""
    return min(lobe_squares(curve1, curve2))


def main(argv):
    base = os.environ.get("SIGNOFF_DIR", ".")
    names = argv[1:] or sorted(glob.glob(os.path.join(base, "butterfly_*.dat")))
    if not names:
        print("snm.py: no butterfly file", file=sys.stderr)
        return 2
    worst = None
    for name in names:
        # relative names are read in the run's folder, never a stale copy in the project root
        path = name if os.path.isabs(name) else os.path.join(base, name)
        try:
            c1, c2 = read_butterfly(path)
            value = snm(c1, c2) * 1e3
        except ValueError as err:
            print(f"snm.py: {err}", file=sys.stderr)
            return 2
        stem = os.path.splitext(os.path.basename(path))[0].replace("butterfly_", "")
        print(f"snm_{stem}_mv = {value:.2f}")
        worst = value if worst is None else min(worst, value)
    print(f"snm_mv = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
