#!/usr/bin/env python3
"""Generator of the standby bench: writes benches/standby.sp.

The deck is a generated file: edit this script, then run `python3 benches/standby_gen.py`. Nothing
runs this script at sign-off time; the deck it writes is the bench.

What the deck does (architecture, "Budgets" and "Benches", standby): three copies of the whole
macro (bogret_core), each asleep (CLK low, SLEEP high, latched) and each holding one stored pattern
(checkerboard, all 0, all 1), each with its own four always-on supply meters, so that one DC
solution and one short transient serve all three patterns. Settled standby is a leakage balance with
a time constant of microseconds to milliseconds, so it is taken from a DC solution with node sets
for every stored bit, the rows' source nodes, VDDP and the always-on latches, and confirmed by a
short transient from that point whose mean supply current is read.

How the DC solution is found (run of 2026-12-25 at ff): with node sets alone the operating point does
not converge directly (a singular matrix on VDDP-domain nodes with every device off), ngspice falls
back to gmin stepping, which drops the node sets: every cell came out metastable (A = B = 0.97 V, 95 uA
in the array) and the input latches held 1. So each bistable node's high side (every cell's storage
node at VDD, the input latches' slave nodes) is given as .ic and the rest as node sets: the transient's
initial operating point holds the .ic nodes at their values (they are where the on PMOS holds them
anyway) while everything else, VS included, settles to its DC balance; the transient then releases
them. Its mean current from T_AVG_NS to the end is the figure; the mean over the first 2 ns after the
release is printed as the DC current (at t = 0 the .ic holds themselves still supply the cells' leakage,
so the meters read too little there). VS at the start and the end shows the balance was settled.
"""
import pathlib

WORDS = 16
BITS = 16
T_STOP_NS = 120         # transient from the DC solution
T_AVG_NS = 20           # mean current read from here to the end
VS_SET = 0.30           # V: node set of every row's VS and VSB (near the clamp's settled level)
VDDP_SET = 0.10         # V: node set of the collapsed periphery rail


def checkerboard(row, col):
    """The functional bench's checkerboard: word 0x5555 on even rows, 0xAAAA on odd rows."""
    return 1 if (row + col) % 2 == 0 else 0


PATTERNS = [
    ("cb", "checkerboard", checkerboard),
    ("zero", "all 0", lambda r, c: 0),
    ("one", "all 1", lambda r, c: 1),
]
BLOCKS = [("arr", "ARR", "cells, row controllers, WL keepers"),
          ("col", "COL", "precharge, write-driver output stacks, sense Q clamps"),
          ("lat", "LAT", "the seven input latches"),
          ("ctl", "CTL", "stbyctl with the header (so the whole VDDP domain) and the lift generator")]
PINS_IN = ["CLK", "EN", "WE", "SLEEP", "A0", "A1", "A2", "A3"] + [f"D{k}" for k in range(BITS)]
LATCHES = [("xlsleep", "sleepq", 1)] + [(f"xl{n}", q, 0) for n, q in
                                        [("en", "enq"), ("we", "weq"), ("a0", "aq0"), ("a1", "aq1"),
                                         ("a2", "aq2"), ("a3", "aq3")]]


def wrap(items, head, width=100):
    """SPICE continuation lines: head, then items, no line past width characters."""
    lines, cur = [], head
    for it in items:
        if len(cur) + 1 + len(it) > width:
            lines.append(cur)
            cur = "+"
        cur += " " + it
    lines.append(cur)
    return lines


def nodesets(p, bit):
    """Initial conditions and node sets of one copy: (ic, ns). ic holds each bistable node's side that
    sits at VDD (cells' storage nodes, input latches' slaves) during the transient's initial operating
    point; ns are the node sets of the stored data's low sides, row sources, VDDP, latches and stbyctl."""
    ns, ic = [], []
    for r in range(WORDS):
        row = f"x{p}.xarray.xrow{r}"
        for c in range(BITS):
            hi, lo = (f"v({row}.xc{c}.a)", f"v({row}.xc{c}.b)") if bit(r, c) else \
                (f"v({row}.xc{c}.b)", f"v({row}.xc{c}.a)")
            ic.append(f"{hi}={{vdd}}")
            ns.append(f"{lo}={{vs_set}}")
        ns += [f"v({row}.vs)={{vs_set}}", f"v({row}.vsb)={{vs_set}}", f"v({row}.xctl.ln)={{vdd}}",
               f"v({row}.xctl.gn)=0", f"v({row}.xctl.su)=0", f"v({row}.xctl.x)=0",
               f"v({row}.xctl.done)=0", f"v(x{p}.xarray.wl{r})=0"]
    ns += [f"v(x{p}.bl{c})={{vdd}}" for c in range(BITS)]
    ns += [f"v(x{p}.vddp)={{vddp_set}}", f"v(x{p}.pre_n)=0", f"v(x{p}.lift)=0"]
    # stbyctl asleep: ISO high, STBY high, delayed STBY high, header gate high (off)
    st = {"nr": 0, "iso": 1, "ready": 0, "rst_n": 0, "id1": 0, "isod": 1, "sbn": 0, "stby": 1,
          "stby_n": 0, "e1": 0, "stbyd": 1, "hon": 0, "h1": 1, "h2": 0, "hg": 1, "vgb": 1}
    for n, v in st.items():
        path = f"x{p}.{n}" if n in ("iso", "ready", "rst_n", "stby", "stby_n") else f"x{p}.xstby.{n}"
        ns.append(f"v({path})=" + ("{vdd}" if v else "0"))
    # input latches: master follows its pin (CLK low), slave holds the word sampled at the entering
    # edge (the pins are held, so Q = pin)
    for inst, q, d in LATCHES:
        hi, lo = "{vdd}", "0"
        ic += [f"v(x{p}.{q})=" + (hi if d else lo), f"v(x{p}.{inst}.sb)=" + (lo if d else hi)]
        ns += [f"v(x{p}.{inst}.m)=" + (hi if d else lo), f"v(x{p}.{inst}.mb)=" + (lo if d else hi)]
    return ic, ns


def error_lines(p, bit, idx="n"):
    """Control lines that count stored bits flipped at point idx of the transient: A on the wrong side
    of B."""
    out = [f"let e_{p} = 0"]
    for r in range(WORDS):
        terms = []
        for c in range(BITS):
            a = f"v(x{p}.xarray.xrow{r}.xc{c}.a)[{idx}]"
            b = f"v(x{p}.xarray.xrow{r}.xc{c}.b)[{idx}]"
            terms.append(f"({a} le {b})" if bit(r, c) else f"({a} ge {b})")
        for k in range(0, BITS, 4):
            out.append(f"let e_{p} = e_{p} + " + " + ".join(terms[k:k + 4]))
    return out


def deck():
    L = []
    L.append("standby: whole Bogret macro asleep (CLK low, SLEEP high) - settled standby supply current")
    L.append("* Generated by benches/standby_gen.py (do not edit by hand; edit the script and run it).")
    L.append("* Measures, on the whole macro (bogret_core: cells, rowctl, wldrv, columns, decoder, seven")
    L.append("* input latches, stbyctl with its header, liftgen, the sequencer as kit cells), asleep with CLK")
    L.append("* stopped low after the entering edge, at the corner's supply and temperature:")
    L.append("*   i_na        highest whole-macro VDD current over three stored patterns (transient mean)")
    L.append("*   i_dc_na     the same pattern's current in the DC solution (mean over the first 2 ns)")
    L.append("*   i_arr_na i_col_na i_lat_na i_ctl_na   the split by supply port, worst pattern:")
    for k, port, what in BLOCKS:
        L.append(f"*               {k}: VDD_{port} ({what})")
    L.append("*   i_cb_na i_zero_na i_one_na   per pattern: checkerboard, all 0, all 1 (transient mean)")
    L.append("*   vs_mv       settled VS of row 0, worst pattern; vddp_mv  the collapsed VDDP, worst pattern")
    L.append("*   errors      stored bits flipped at the end of the transient, all three patterns (A on")
    L.append("*               the wrong side of B)")
    L.append("*   vs_drift_mv VS of row 0 at the end minus at the start, worst pattern (settled: about 0)")
    L.append("* Method: settled standby is a leakage balance with a time constant of microseconds to")
    L.append("* milliseconds, which no transient reaches; it is the DC solution: the transient's initial")
    L.append("* operating point with .ic on each bistable node's high side (every cell's node at VDD, the")
    L.append("* input latches' slaves; node sets alone are lost in gmin stepping and left every cell")
    L.append("* metastable) and node sets for the rest (low sides, VS, VSB, VDDP, stbyctl asleep). The")
    L.append("* transient of %d ns releases the .ic nodes: its mean current from %d ns to the end is the" % (T_STOP_NS, T_AVG_NS))
    L.append("* figure, the stored bits are checked at its end, and VS's drift shows the balance settled.")
    L.append("* No figure is printed unless the transient reached its end (a failed run is not a figure).")
    L.append("* Three copies of the macro, one a pattern, share the pins and the supply; each copy's four")
    L.append("* always-on supply ports (VDD_ARR, VDD_COL, VDD_LAT, VDD_CTL) have their own 0 V meter.")
    L.append("* Pins: ideal DC levels (CLK 0, SLEEP VDD, EN WE A D 0: the word sampled on the entering edge).")
    L.append("* Q pins are left open (0 in standby, held by the sense clamps).")
    L.append(".include $ROOT/spice/row.sp")
    L.append(".include $ROOT/spice/array.sp")
    L.append(".include $ROOT/spice/column.sp")
    L.append(".include $ROOT/spice/decoder.sp")
    L.append(".include $ROOT/build/seq/seq.spice")
    L.append(".include $ROOT/spice/bogret.sp")
    L.append(f".param vs_set = {VS_SET}")
    L.append(f".param vddp_set = {VDDP_SET}")
    L.append("* KLU: the three copies' operating point takes minutes with the default solver")
    L.append(".option klu")
    L.append("VDD VDD 0 {vdd}")
    for pin in PINS_IN:
        L.append(f"V{pin} {pin} 0 " + ("{vdd}" if pin == "SLEEP" else "0"))
    for p, name, _ in PATTERNS:
        L.append(f"* copy x{p}: {name}")
        for k, port, _w in BLOCKS:
            L.append(f"V{k.upper()}{p.upper()} VDD VDD_{port}_{p.upper()} 0")
        pins = " ".join(PINS_IN) + " " + " ".join(f"Q{k}_{p.upper()}" for k in range(BITS))
        sup = " ".join(f"VDD_{port}_{p.upper()}" for _k, port, _w in BLOCKS)
        L += wrap((pins + " " + sup + " 0 bogret_core").split(), f"X{p.upper()}")
    for p, name, bit in PATTERNS:
        ic, ns = nodesets(p, bit)
        L.append(f"* {name}: node A holds the bit, B its complement; the high node is held at VDD in the")
        L.append("* initial operating point (.ic), the low node sits at VS (node set)")
        L += wrap(ic, ".ic")
        L += wrap(ns, ".nodeset")
    # saved vectors: the meters, every storage node, the rows' VS, VDDP
    sv = []
    for p, _n, _b in PATTERNS:
        sv += [f"i(V{k.upper()}{p.upper()})" for k, _port, _w in BLOCKS]
        sv += [f"v(x{p}.vddp)"] + [f"v(x{p}.xarray.xrow{r}.vs)" for r in range(WORDS)]
    for p, _n, _b in PATTERNS:
        for r in range(WORDS):
            for c in range(BITS):
                sv += [f"v(x{p}.xarray.xrow{r}.xc{c}.a)", f"v(x{p}.xarray.xrow{r}.xc{c}.b)"]
    L += wrap(sv, ".save")
    C = [".control"]
    C.append(f"* the transient from the DC solution (its initial operating point, with the .ic holds)")
    C.append(f"tran 0.5n {T_STOP_NS}n")
    C.append("let n = length(time) - 1")
    for p, _n, bit in PATTERNS:
        C.append(f"* {p}: a measure at the very end fails when the run stopped early: every figure below")
        C.append("* depends on it, so a failed run prints no number")
        C.append(f"meas tran vse_{p} find v(x{p}.xarray.xrow0.vs) at={T_STOP_NS}n")
        C.append(f"meas tran vs0_{p} find v(x{p}.xarray.xrow0.vs) at=0")
        C.append(f"let ok_{p} = 0*vse_{p}")
        for k, _port, _w in BLOCKS:
            C.append(f"meas tran m_{k}_{p} avg i(V{k.upper()}{p.upper()}) from={T_AVG_NS}n to={T_STOP_NS}n")
            C.append(f"meas tran d_{k}_{p} avg i(V{k.upper()}{p.upper()}) from=0.5n to=2.5n")
        C.append(f"let tr_{p} = (" + " + ".join(f"m_{k}_{p}" for k, _port, _w in BLOCKS) + f")*1e9 + ok_{p}")
        C.append(f"let dc_{p} = (" + " + ".join(f"d_{k}_{p}" for k, _port, _w in BLOCKS) + f")*1e9 + ok_{p}")
        C += error_lines(p, bit)
        C.append(f"let ef_{p} = e_{p} + ok_{p}")
    C.append("let i_cb_na = tr_cb")
    C.append("let i_zero_na = tr_zero")
    C.append("let i_one_na = tr_one")
    C.append("let errors = ef_cb + ef_zero + ef_one")
    C.append("* the worst pattern: highest transient mean")
    first = True
    for p, _n, _b in PATTERNS:
        body = [f"let i_na = tr_{p}", f"let i_dc_na = dc_{p}"]
        body += [f"let i_{k}_na = m_{k}_{p}*1e9 + ok_{p}" for k, _port, _w in BLOCKS]
        body += [f"let vs_mv = vse_{p}*1000", f"let vs_drift_mv = (vse_{p} - vs0_{p})*1000",
                 f"let vddp_mv = v(x{p}.vddp)[n]*1000 + ok_{p}"]
        if first:
            C += body
        else:
            C.append(f"if tr_{p} > i_na")
            C += ["  " + b for b in body]
            C.append("end")
        first = False
    for f in ["i_na", "i_dc_na"] + [f"i_{k}_na" for k, _port, _w in BLOCKS] + \
             ["i_cb_na", "i_zero_na", "i_one_na", "vs_mv", "vs_drift_mv", "vddp_mv", "errors"]:
        C.append(f"print {f}")
    C.append(".endc")
    C.append(".end")
    return "\n".join(L + C) + "\n"


if __name__ == "__main__":
    out = pathlib.Path(__file__).with_name("standby.sp")
    out.write_text(deck())
    print(f"wrote {out}")
