#!/usr/bin/env python3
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
    need = ["time", "clk", "vdd", "i_vvdd", "vddp"] + [f"q{b}" for b in range(BITS)]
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


def integrate(y, x):
    return np.trapezoid(y, x) if hasattr(np, "trapezoid") else np.trapz(y, x)


def figures(data, ops):
    t = data["time"]
    vdd = float(np.median(data["vdd"]))
    if not vdd > 0.5:
        raise CheckError(f"supply {vdd} V is not up")
    half = vdd / 2
    edges = [rising_edge(t, data["clk"], half, o["t_ns"] * 1e-9) for o in ops]
    power = data["vdd"] * -data["i_vvdd"]
    fig = {}

    # READS
    # Every deck starts asleep, so edge 0 is a release edge.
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
        # a read with a wrong bit never became valid: it counts as the whole cycle
        t_acc = (t1 - t0) if wrong else (latest - t0)
        if k == 0 or ops[k - 1]["kind"] == "sleep":
            wake.append(t_acc)
            if k == 0:
                fig["wake_long_t_ns"] = t_acc * 1e9
        else:
            access.append(t_acc)
            m = (t >= t0) & (t <= t1)
            energy.append(integrate(power[m], t[m]))
    if not access:
        raise CheckError("the sequence has no ordinary read")
    fig = dict(errors=errors, access_t_ns=max(access) * 1e9, **fig)
    if wake:
        fig["wake_t_ns"] = max(wake) * 1e9
    fig["read_e_pj"] = float(np.mean(energy)) * 1e12
    fig["reads"] = len(access) + len(wake)

    # VDDP IN EACH SLEEP
    # from the entering edge to the release edge
    n = 0
    above = None
    for k, op in enumerate(ops):
        if op["kind"] != "sleep" or (k > 0 and ops[k - 1]["kind"] == "sleep"):
            continue
        end = k
        while end < len(ops) and ops[end]["kind"] == "sleep":
            end += 1
        if end >= len(ops):
            raise CheckError(f"the sleep from edge {k} has no release edge")
        m = (t >= edges[k]) & (t <= edges[end])
        n += 1
        fig[f"vddp_sleep{n}_mv"] = float(np.max(data["vddp"][m])) * 1e3
        fig[f"vddp_release{n}_mv"] = float(np.interp(edges[end], t, data["vddp"])) * 1e3
        over = float(np.max(data["vddp"][m] - data["vdd"][m])) * 1e3
        above = over if above is None else max(above, over)
    if above is not None:
        fig["vddp_above_vdd_mv"] = above
    return fig


def main(argv):
    if len(argv) == 2:
        data_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{argv[1]}.dat")
        ops_path = os.path.join(os.path.dirname(os.path.abspath(__file__)), f"{argv[1]}_ops.csv")
    elif len(argv) == 3:
        data_path, ops_path = argv[1], argv[2]
    else:
        print("usage: func_check.py NAME | DATA OPS", file=sys.stderr)
        return 2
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
