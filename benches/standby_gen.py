#!/usr/bin/env python3
"""Writes benches/standby.sp (run `python3 benches/standby_gen.py` after editing)."""
import pathlib

WORDS = 16
BITS = 16
T_STOP_NS = 120
T_AVG_NS = 20
VS_SET = 0.40           # V, rows' VS and VSB near the clamp's settled level at ff
VGA_SET = 0.20
VDDP_SET = 0.10

# pattern codes: 0 checkerboard, 1 all 0, 2 all 1
PATTERNS = [(0, "cb"), (1, "zero"), (2, "one")]
BLOCKS = [("arr", "ARR"), ("col", "COL"), ("lat", "LAT"), ("ctl", "CTL")]
PINS_IN = ["CLK", "EN", "WE", "SLEEP", "A0", "A1", "A2", "A3"] + [f"D{k}" for k in range(BITS)]
LATCHES = [("xlsleep", "sleepq", 1)] + [(f"xl{n}", q, 0) for n, q in
                                        [("en", "enq"), ("we", "weq"), ("a0", "aq0"), ("a1", "aq1"),
                                         ("a2", "aq2"), ("a3", "aq3")]]
STBYCTL_ASLEEP = {"nr": 0, "iso": 1, "ready": 0, "rst_n": 0, "id1": 0, "isod": 1, "sbn": 0,
                  "stby": 1, "stby_n": 0, "e1": 0, "stbyd": 1, "hon": 0, "h1": 1, "h2": 0, "hg": 1,
                  "vgb": 1}


def checkerboard(row, col):
    """func's checkerboard: 0x5555 on even rows, 0xAAAA on odd rows."""
    return 1 if (row + col) % 2 == 0 else 0


def stored(pattern, row, col):
    """Bit held by a cell under pattern code 0, 1 or 2."""
    if pattern not in (0, 1, 2):
        raise ValueError(f"unknown pattern {pattern}")
    return checkerboard(row, col) if pattern == 0 else pattern - 1


def wrap(items, head, width=100):
    lines, cur = [], head
    for it in items:
        if len(cur) + 1 + len(it) > width:
            lines.append(cur)
            cur = "+"
        cur += " " + it
    lines.append(cur)
    return lines


def cell(r, c):
    return f"xm.xarray.xrow{r}.xc{c}"


def deck():
    L = ["standby: whole macro asleep, CLK low, settled supply current by block",
         ".include $ROOT/spice/row.sp",
         ".include $ROOT/spice/array.sp",
         ".include $ROOT/spice/column.sp",
         ".include $ROOT/spice/decoder.sp",
         ".include $ROOT/build/seq/seq.spice",
         ".include $ROOT/spice/bogret.sp",
         ".param pat = 0",
         f".param vs_set = {VS_SET}",
         f".param vga_set = {VGA_SET}",
         f".param vddp_set = {VDDP_SET}",
         ".option klu",
         "",
         "* PINS",
         "VDD VDD 0 {vdd}"]
    for pin in PINS_IN:
        L.append(f"V{pin} {pin}_S 0 " + ("{vdd}" if pin == "SLEEP" else "0"))
        L.append(f"R{pin} {pin}_S {pin} 100")
    L.append("")
    L.append("* SUPPLY METERS")
    for k, port in BLOCKS:
        L.append(f"V{k.upper()} VDD VDD_{port} 0")
    pins = PINS_IN + [f"Q{k}" for k in range(BITS)] + [f"VDD_{port}" for _k, port in BLOCKS] + ["0"]
    L += wrap(pins + ["bogret_core"], "XM")
    for k in range(BITS):
        L.append(f"CQ{k} Q{k} 0 10f")
    L.append("")

    # The high storage node of each cell is held by .ic in the transient's operating point and its low
    # node gets a node set: node sets alone are dropped by gmin stepping and the word comes out changed.
    # Which node is high follows the pattern, so each word has its own .if branch (alterparam, reset).
    L.append("* STORED WORD")
    for pv, _name in PATTERNS:
        L.append((".if" if pv == 0 else ".elseif") + f" (pat == {pv})")
        ic, ns = [], []
        for r in range(WORDS):
            for c in range(BITS):
                hi, lo = ("a", "b") if stored(pv, r, c) else ("b", "a")
                ic.append(f"v({cell(r, c)}.{hi})={{vdd}}")
                ns.append(f"v({cell(r, c)}.{lo})={{vs_set}}")
        L += wrap(ic, ".ic")
        L += wrap(ns, ".nodeset")
    L.append(".endif")
    ns, ic = [], []
    for r in range(WORDS):
        row = f"xm.xarray.xrow{r}"
        ns += [f"v({row}.vs)={{vs_set}}", f"v({row}.vsb)={{vs_set}}", f"v({row}.xctl.ln)={{vdd}}",
               f"v({row}.xctl.gn)=0", f"v({row}.xctl.su)=0", f"v({row}.xctl.x)=0",
               f"v({row}.xctl.done)=0", f"v(xm.xarray.wl{r})=0"]
    L += wrap(ns, ".nodeset")
    L.append("")
    L.append("* PERIPHERY ASLEEP")
    ns, ic = [f"v(xm.bl{c})={{vdd}}" for c in range(BITS)], []
    ns += ["v(xm.xarray.vga)={vga_set}", "v(xm.vddp)={vddp_set}", "v(xm.pre_n)=0", "v(xm.lift)=0"]
    for n, v in STBYCTL_ASLEEP.items():
        path = f"xm.{n}" if n in ("iso", "ready", "rst_n", "stby", "stby_n") else f"xm.xstby.{n}"
        ns.append(f"v({path})=" + ("{vdd}" if v else "0"))
    for inst, q, d in LATCHES:
        hi, lo = "{vdd}", "0"
        ic += [f"v(xm.{q})=" + (hi if d else lo), f"v(xm.{inst}.sb)=" + (lo if d else hi)]
        ns += [f"v(xm.{inst}.m)=" + (hi if d else lo), f"v(xm.{inst}.mb)=" + (lo if d else hi)]
    L += wrap(ic, ".ic")
    L += wrap(ns, ".nodeset")
    L.append("")

    sv = [f"i(V{k.upper()})" for k, _p in BLOCKS]
    sv += ["v(xm.vddp)", "v(xm.xarray.vga)"] + [f"v(xm.xarray.xrow{r}.vs)" for r in range(WORDS)]
    sv += [f"v({cell(r, c)}.{n})" for r in range(WORDS) for c in range(BITS) for n in "ab"]
    L += wrap(sv, ".save")

    C = [".control",
         "* one run a stored word: the same netlist, its .ic and node sets set again by alterparam",
         "let best = -1",
         "foreach pv 0 1 2",
         "  alterparam pat = $pv",
         "  reset",
         f"  tran 0.5n {T_STOP_NS}n",
         "  let n = length(time) - 1",
         # a measure at the very end fails when the run stopped early, so nothing is printed then
         f"  meas tran vs_end find v(xm.xarray.xrow0.vs) at={T_STOP_NS}n",
         "  meas tran vs_start find v(xm.xarray.xrow0.vs) at=0",
         "  let ok = 0*vs_end"]
    for k, _p in BLOCKS:
        C.append(f"  meas tran m_{k} avg i(V{k.upper()}) from={T_AVG_NS}n to={T_STOP_NS}n")
        C.append(f"  meas tran d_{k} avg i(V{k.upper()}) from=0.5n to=2.5n")
    C.append("  let tr = (" + " + ".join(f"m_{k}" for k, _p in BLOCKS) + ")*1e9 + ok")
    C.append("  let dc = (" + " + ".join(f"d_{k}" for k, _p in BLOCKS) + ")*1e9 + ok")

    # flipped bits: s1 (s0) counts cells whose checkerboard bit is 1 (0) that hold A above B
    for grp, bitv in (("s1", 1), ("s0", 0)):
        terms = [f"(v({cell(r, c)}.a)[n] gt v({cell(r, c)}.b)[n])"
                 for r in range(WORDS) for c in range(BITS) if checkerboard(r, c) == bitv]
        C.append(f"  let {grp} = 0")
        for k in range(0, len(terms), 4):
            C.append(f"  let {grp} = {grp} + " + " + ".join(terms[k:k + 4]))
    half = WORDS * BITS // 2
    C += ["  if $pv = 0", f"    let flips = {half} - s1 + s0", "  end",
          "  if $pv = 1", "    let flips = s1 + s0", "  end",
          "  if $pv = 2", f"    let flips = {2 * half} - s1 - s0", "  end",
          "  let vsmax = 0",
          "  let vsmin = 10"]
    for r in range(WORDS):
        C.append(f"  let vsr = v(xm.xarray.xrow{r}.vs)[n]")
        C.append("  if vsr gt vsmax")
        C.append("    let vsmax = vsr")
        C.append("  end")
        C.append("  if vsr lt vsmin")
        C.append("    let vsmin = vsr")
        C.append("  end")
    C += ["  let vga = v(xm.xarray.vga)[n]",
          "  let vddp = v(xm.vddp)[n]",
          "  echo pattern $pv"]
    per = ["tr", "dc"] + [f"m_{k}" for k, _p in BLOCKS] + ["vsmin", "vsmax", "vga", "vddp",
                                                           "flips", "vs_start", "vs_end"]
    for v in per:
        C.append(f"  set {v}_$pv = $&{v}")
    C += ["  print tr dc flips",
          "  destroy all",
          "end",
          "",
          "* the worst word",
          "let i_cb_na = $tr_0",
          "let i_zero_na = $tr_1",
          "let i_one_na = $tr_2",
          "let errors = $flips_0 + $flips_1 + $flips_2",
          "print errors",
          "if errors > 0",
          "  echo standby: a stored bit changed, so the solution is not the stored word",
          "  quit 1",
          "end",
          "let w = 0",
          "if i_zero_na gt i_cb_na",
          "  let w = 1",
          "end",
          "if i_one_na gt max(i_cb_na, i_zero_na)",
          "  let w = 2",
          "end",
          ]
    for pv, _name in PATTERNS:
        C.append(f"if w = {pv}")
        C += [f"  let i_na = $tr_{pv}", f"  let i_dc_na = $dc_{pv}"]
        C += [f"  let i_{k}_na = $m_{k}_{pv}*1e9" for k, _p in BLOCKS]
        C += [f"  let vs_mv = $vsmax_{pv}*1000",
              f"  let vs_min_mv = $vsmin_{pv}*1000",
              f"  let vs_drift_mv = ($vs_end_{pv} - $vs_start_{pv})*1000",
              f"  let vga_mv = $vga_{pv}*1000",
              f"  let vddp_mv = $vddp_{pv}*1000",
              "end"]
    C.append("let worst_pattern = w")
    for f in ["i_na", "i_dc_na"] + [f"i_{k}_na" for k, _p in BLOCKS] + \
             ["i_cb_na", "i_zero_na", "i_one_na", "vs_mv", "vs_min_mv", "vs_drift_mv", "vga_mv",
              "vddp_mv", "worst_pattern", "errors"]:
        C.append(f"print {f}")
    C += [".endc", ".end"]
    return "\n".join(L + C) + "\n"


if __name__ == "__main__":
    out = pathlib.Path(__file__).with_name("standby.sp")
    out.write_text(deck())
    print(f"wrote {out}")
