#!/usr/bin/env python3
"""Reads the whole-macro bench's waveforms and prints its figures.

    python3 benches/func_check.py [DATA] [OPS]

DATA: the file the func deck writes with wrdata (default $SIGNOFF_DIR/func.dat): a header line of
vector names, then one row a time point: time, v(clk), v(q0) .. v(q15), v(vdd), i(vvdd).
OPS: benches/func_ops.csv (written by benches/func_gen.py): what each rising edge does.

Definitions (limits file rows function, access_time, wake_time, read_energy):
- an edge is the rising crossing of CLK through VDD/2 nearest the nominal edge time (within 2 ns);
- a read at edge k owns the window from its edge to the next edge; a Q bit is read as its level at
  the end of the window (above VDD/2 is 1); errors = bits that differ from the word expected;
- a bit is valid at its last crossing of VDD/2 in the window, or at the edge if it does not cross;
  a read's access time is the latest valid bit after its edge; a read with a wrong bit counts as
  the whole window (it never became valid);
- a read whose previous edge slept is a wake read: wake_t_ns is the worst of those, access_t_ns
  the worst of the others;
- read_e_pj is the supply energy, integral of v(vdd) * -i(vvdd), over a read's window, averaged
  over the reads that are not wake reads.
Exits non-zero on a missing or garbled input, or when a figure cannot be formed.
"""
import csv
import os
import sys

import numpy as np

BITS = 16


class CheckError(Exception):
    pass


def load_data(path):
    if not os.path.isfile(path):
        raise CheckError(f"no data file {path}")
    with open(path) as f:
        header = f.readline().split()
    names = [h.lower().replace("v(", "").replace(")", "").replace("i(", "i_") for h in header]
    need = ["time", "clk", "vdd", "i_vvdd"] + [f"q{b}" for b in range(BITS)]
    missing = [n for n in need if n not in names]
    if missing:
        raise CheckError(f"{path}: header lacks {missing}")
    try:
        arr = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise CheckError(f"{path}: unreadable row ({e})")
    if arr.shape[0] < 10 or arr.shape[1] != len(names) or not np.all(np.isfinite(arr)):
        raise CheckError(f"{path}: {arr.shape} does not match {len(names)} columns or has no data")
    cols = {n: arr[:, i] for i, n in enumerate(names)}
    if np.any(np.diff(cols["time"]) < 0):
        raise CheckError(f"{path}: time is not increasing")
    return cols


def load_ops(path):
    if not os.path.isfile(path):
        raise CheckError(f"no operations file {path}")
    ops = []
    with open(path, newline="") as f:
        for row in csv.DictReader(f):
            try:
                op = dict(edge=int(row["edge"]), t_ns=float(row["t_ns"]), kind=row["kind"],
                          expect=None if row["expect"] == "" else int(row["expect"], 16))
            except (KeyError, ValueError, TypeError) as e:
                raise CheckError(f"{path}: garbled row {row} ({e})")
            if op["kind"] == "read" and op["expect"] is None:
                raise CheckError(f"{path}: read at edge {op['edge']} has no expected word")
            ops.append(op)
    if not ops:
        raise CheckError(f"{path}: no operations")
    return ops


def crossings(t, v, level):
    """Times where v crosses level (either way), by linear interpolation."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def rising_edge(t, clk, level, t_nom):
    s = clk - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    tc = t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])
    near = tc[np.abs(tc - t_nom) < 2e-9]
    if near.size == 0:
        raise CheckError(f"no CLK rising edge near {t_nom * 1e9:.1f} ns")
    return near[np.argmin(np.abs(near - t_nom))]


def figures(data, ops):
    t = data["time"]
    vdd = float(np.median(data["vdd"][t > ops[0]["t_ns"] * 1e-9]))
    if not vdd > 0.5:
        raise CheckError(f"supply {vdd} V is not up")
    half = vdd / 2
    edges = [rising_edge(t, data["clk"], half, o["t_ns"] * 1e-9) for o in ops]
    power = data["vdd"] * -data["i_vvdd"]
    errors, access, wake, energy = 0, [], [], []
    for k, op in enumerate(ops):
        if op["kind"] != "read":
            continue
        if k + 1 >= len(edges):
            raise CheckError(f"read at edge {k} has no following edge to close its window")
        t0, t1 = edges[k], edges[k + 1]
        if t[-1] < t1:
            raise CheckError("data ends before a read's window closes")
        latest, wrong = t0, 0
        for b in range(BITS):
            q = data[f"q{b}"]
            got = 1 if np.interp(t1 - 0.2e-9, t, q) > half else 0
            if got != (op["expect"] >> b) & 1:
                wrong += 1
                continue
            c = crossings(t, q, half)
            c = c[(c > t0) & (c < t1)]
            if c.size:
                latest = max(latest, c[-1])
        errors += wrong
        t_acc = (t1 - t0) if wrong else (latest - t0)
        woke = k > 0 and ops[k - 1]["kind"] == "sleep"
        (wake if woke else access).append(t_acc)
        if not woke:
            m = (t >= t0) & (t <= t1)
            energy.append(np.trapezoid(power[m], t[m]) if hasattr(np, "trapezoid")
                          else np.trapz(power[m], t[m]))
    if not access or not wake:
        raise CheckError("the sequence has no ordinary read or no wake read")
    return dict(errors=errors, access_t_ns=max(access) * 1e9, wake_t_ns=max(wake) * 1e9,
                read_e_pj=float(np.mean(energy)) * 1e12, reads=len(access) + len(wake))


def main(argv):
    data_path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "func.dat")
    ops_path = argv[2] if len(argv) > 2 else os.path.join(os.path.dirname(__file__), "func_ops.csv")
    try:
        fig = figures(load_data(data_path), load_ops(ops_path))
    except CheckError as e:
        print(f"func_check: {e}", file=sys.stderr)
        return 2
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
