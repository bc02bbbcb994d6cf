#!/usr/bin/env python3
"""Writes benches/entry.sp (run `python3 benches/entry_gen.py` after editing)."""
import pathlib

WORDS = 16
BITS = 16
MIXED = 0x35CA
ZERO_ROWS = range(6, 11)
ONE_ROWS = range(11, 16)
WRITE_ROW = 3                   # all 0, written all 1 just before the first entry
T_END_NS = 2500
VS_SET = 0.35


def word(row):
    """Stored word of a row at the start."""
    if row == WRITE_ROW or row in ZERO_ROWS:
        return 0
    if row in ONE_ROWS:
        return 0xFFFF
    return MIXED


def after_write(row):
    return 0xFFFF if row == WRITE_ROW else word(row)


def bit(value, col):
    return (value >> col) & 1


def wrap(items, head, width=100):
    lines, cur = [], head
    for it in items:
        if len(cur) + 1 + len(it) > width:
            lines.append(cur)
            cur = "+"
        cur += " " + it
    lines.append(cur)
    return lines


def bigger(acc, value):
    """Control line: acc becomes the larger of acc and value."""
    return f"let {acc} = ({value} gt {acc})*({value}) + ({value} le {acc})*{acc}"


def smaller(acc, value):
    return f"let {acc} = ({value} lt {acc})*({value}) + ({value} ge {acc})*{acc}"


def cell(r, c):
    return f"xarr.xrow{r}.xc{c}"


def pwl(points):
    return "pwl(" + " ".join(f"{t}n {v}" for t, v in points) + ")"


def deck():
    hi, lo = "{vdd}", "0"
    L = ["entry: standby entry and wake of the array's rows, one entry right after a write",
         ".include $ROOT/spice/row.sp",
         ".include $ROOT/spice/array.sp",
         ".param ph = 1",
         f".param vs_set = {VS_SET}",
         "VDD VDD 0 {vdd}",
         "",
         "* PRECHARGE ON, bitlines at VDD",
         "VPRE PRE_N 0 0"]
    L += [f"XP{c} BL{c} PRE_N VDD prech" for c in range(BITS)]

    # ph = 0 holds every control at its settled standby level for the DC solution; ph = 1 runs the
    # sequence: write lift on one row, entry, wake, a second entry that runs on
    seq = {
        "HG": [(0, lo), (21, lo), (21.2, hi), (60, hi), (60.2, lo), (101, lo), (101.2, hi)],
        "ISO": [(0, lo), (19, lo), (19.2, hi)],
        "STBY": [(0, lo), (20, lo), (20.1, hi), (60, hi), (60.1, lo), (100, lo), (100.1, hi)],
        "STBY_N": [(0, hi), (20, hi), (20.1, lo), (60, lo), (60.1, hi), (100, hi), (100.1, lo)],
        "LIFT": [(0, lo), (5, lo), (5.1, hi), (9.5, hi), (9.6, lo)],
        f"WLIN{WRITE_ROW}": [(0, lo), (5, lo), (5.1, hi), (10, hi), (10.1, lo)],
    }
    settled = {"HG": hi, "ISO": hi, "STBY": hi, "STBY_N": lo, "LIFT": lo, f"WLIN{WRITE_ROW}": lo}
    L.append("")
    L.append("* CONTROLS through their drivers' impedance")
    L.append(".if (ph == 0)")
    for n, v in settled.items():
        L.append(f"V{n} {n}_S 0 {v}")
    L.append("VFS FS 0 0")
    L += [f"RFS{r} FS xarr.xrow{r}.vs 1m" for r in range(WORDS)]
    L.append(".else")
    for n, pts in seq.items():
        L.append(f"V{n} {n}_S 0 {pwl(pts)}")
    L.append(".endif")
    for n in seq:
        L.append(f"R{n} {n}_S {n} {200 if n == 'HG' else 1000}")
    L += [f"RWLIN{r} WLIN{r} 0 1k" for r in range(WORDS) if r != WRITE_ROW]
    L += ["",
          "* VDDP BEHIND A HEADER, with the domain's devices and wires and its leakage",
          "XHDR VDDP HG VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u",
          "XCDOM VDDP 0 cparasitic C=4p",
          "XRDOM VDDP 0 0 rhigh w=0.5e-6 l=340e-6 m=1 b=0",
          "XLG VLIFT LIFT VDDP VDD 0 liftgen",
          ""]
    ports = [f"BL{c}" for c in range(BITS)] + [f"WLIN{r}" for r in range(WORDS)]
    ports += "LIFT VLIFT STBY STBY_N ISO VDDP VDD 0 array".split()
    L += wrap(ports, "XARR")
    L.append("")

    L.append("* STORED WORDS: high nodes held in the operating point, low nodes and row nodes set")
    ic, ns = [], []
    for r in range(WORDS):
        for c in range(BITS):
            h, l = ("a", "b") if bit(word(r), c) else ("b", "a")
            ic.append(f"v({cell(r, c)}.{h})={{vdd}}")
            ns.append(f"v({cell(r, c)}.{l})={{vs_set}}")
        row = f"xarr.xrow{r}"
        ns += [f"v({row}.vs)={{vs_set*(1-ph)}}", f"v({row}.vsb)={{vs_set*(1-ph)}}",
               f"v({row}.xctl.su)=0", f"v({row}.xctl.x)={{vdd*ph}}", f"v({row}.xctl.done)=0"]
    L += wrap(ic, ".ic")
    L += wrap(ns, ".nodeset")
    sv = ["v(STBY)", "v(STBY_N)", "v(VDDP)", "v(xarr.vga)", "i(VFS)"]
    for r in range(WORDS):
        sv += [f"v(xarr.xrow{r}.vs)", f"v(xarr.xrow{r}.vsb)", f"v(xarr.xrow{r}.xctl.su)"]
        sv += [f"v({cell(r, c)}.a)" for c in range(BITS)]
    L += wrap(sv, ".save")
    L.append("")

    L.append(".csparam vddc = {vdd}")
    C = [".control",
         "let vddv = vddc",
         "* SETTLED STANDBY",
         "* A free operating point fails at slow and cold, where the balance is femtoamperes, so every",
         "* row's VS is swept from one bench source and the settled level is where its current is zero.",
         "alterparam ph = 0",
         "reset",
         "dc VFS 0 $&vddv 5m",
         "let ifs = i(vfs)",
         "if ifs[0] lt 0",
         "  echo entry: VS draws current from the bench even at 0 V",
         "  quit 1",
         "end",
         "meas dc vs_z when ifs=0 fall=1",
         "meas dc vga_z find v(xarr.vga) when ifs=0 fall=1",
         "set vsz = $&vs_z",
         "let vga_mv = vga_z*1000"]
    # the word is read from the sweep at its zero-current point: a fresh operating point there can
    # lose a bit through gmin stepping
    for r in range(WORDS):
        C.append(f"set vss{r} = $vsz")
    C += ["let vs_settled_mv = 1000*vs_z", "let vs_settled_min_mv = 1000*vs_z",
          "set vsx_mv = $&vs_settled_mv", "set vsn_mv = $&vs_settled_min_mv", "set vga_dc_mv = $&vga_mv",
          "let lost = 0"]
    for r in range(WORDS):
        for c in (0, 7, 15):
            a = f"w{r}_{c}"
            C.append(f"meas dc {a} find v({cell(r, c)}.a) when ifs=0 fall=1")
            C.append(f"let lost = lost + ({a} gt vddv/2)" if not bit(word(r), c) else
                     f"let lost = lost + ({a} lt vddv/2)")
    # an operating point solved at the settled level is the second chance; either must hold the word
    C += ["alter VFS dc = $vsz", "op", "let lost_op = 0"]
    for r in range(WORDS):
        for c in (0, 7, 15):
            a = f"v({cell(r, c)}.a)"
            C.append(f"let lost_op = lost_op + ({a} gt vddv/2)" if not bit(word(r), c) else
                     f"let lost_op = lost_op + ({a} lt vddv/2)")
    C += ["if (lost > 0) & (lost_op > 0)",
          "  echo entry: the DC solution lost a stored bit",
          "  quit 1",
          "end",
          "destroy all",
          "",
          "* SEQUENCE",
          "alterparam ph = 1",
          "reset",
          f"tran 0.05n {T_END_NS}n 0 5n",
          "let vh = vddv/2",
          "meas tran t_stby2 when v(STBY)=$&vh rise=2",
          "let late = 0",
          "let frac = 10",
          "let peak2 = 0"]
    # first time after the second entry that each row's VS reaches 90% of its settled level; a row
    # that never does is counted in late, and settle_ns is then not printed
    for r in range(WORDS):
        C += [f"let v90 = 0.9*$vss{r}",
              f"let tx = time + 1*((v(xarr.xrow{r}.vs) lt v90) + (time lt 100n))",
              f"let tc{r} = vecmin(tx)",
              f"let late = late + (tc{r} gt 1)",
              smaller("frac", f"v(xarr.xrow{r}.vs)[length(time) - 1]/$vss{r}"),
              f"meas tran m_pk{r} max v(xarr.xrow{r}.vs) from=100n to={T_END_NS}n",
              bigger("peak2", f"m_pk{r}"),
              f"meas tran m_p1_{r} max v(xarr.xrow{r}.vs) from=20n to=59n"]
    C += ["let settle = tc0"]
    C += [bigger("settle", f"tc{r}") for r in range(1, WORDS)]
    C += ["let settle_ns = (settle - t_stby2)*1e9",
          "let vs_end_frac = frac",
          "let vs_settled_mv = $vsx_mv",
          "let vs_settled_min_mv = $vsn_mv",
          "let vga_mv = $vga_dc_mv",
          "let vs_peak_mv = peak2*1000",
          f"let vs_peak_write_mv = m_p1_{WRITE_ROW}*1000",
          "let p1n = m_p1_0"]
    C += [smaller("p1n", f"m_p1_{r}") for r in range(1, WORDS) if r != WRITE_ROW]
    C += ["let vs_peak_first_min_mv = 1000*p1n",
          "",
          "* WAKE: VSB - VS of the all-0 and all-1 rows, and both below 50 mV"]
    rows = list(ZERO_ROWS)[:1] + list(ONE_ROWS)[:1]
    C += ["let dmin = 1", "let dmax = -1", "let emin = 1", "let emax = -1"]
    for r in list(ZERO_ROWS) + list(ONE_ROWS):
        C += [f"let d{r} = v(xarr.xrow{r}.vsb) - v(xarr.xrow{r}.vs)",
              f"meas tran dn{r} min d{r} from=60n to=100n",
              f"meas tran dx{r} max d{r} from=60n to=100n",
              f"meas tran en{r} min d{r} from=20n to=60n",
              f"meas tran ex{r} max d{r} from=20n to=60n",
              smaller("dmin", f"dn{r}"), bigger("dmax", f"dx{r}"),
              smaller("emin", f"en{r}"), bigger("emax", f"ex{r}")]
    C += ["let vsmx = max(v(xarr.xrow6.vs), v(xarr.xrow6.vsb))",
          "meas tran m_wake trig v(STBY) val=$&vh fall=1 targ vsmx val=0.05 fall=1 td=60n",
          "let wake_ns = m_wake*1e9",
          "let vsb_vs_min_mv = dmin*1000",
          "let vsb_vs_max_mv = dmax*1000",
          "let vsb_vs_entry_min_mv = emin*1000",
          "let vsb_vs_entry_max_mv = emax*1000",
          "",
          "* STORED WORDS after the wake and at the end",
          "let iend = length(time) - 1",
          "let iw = 0",
          "while time[iw] < 95n",
          "  let iw = iw + 1",
          "end",
          "let errors = 0"]
    for r in range(WORDS):
        w = after_write(r)
        for c in range(BITS):
            a = f"v({cell(r, c)}.a)"
            op = "lt" if bit(w, c) else "gt"
            C.append(f"let errors = errors + ({a}[iw] {op} vh) + ({a}[iend] {op} vh)")
    C += ["let su = 0"]
    for r in range(WORDS):
        C.append(bigger("su", f"v(xarr.xrow{r}.xctl.su)[iend]"))
    C += ["let startup_off_v = su"]
    C += ["if late = 0", "  print settle_ns", "else",
          f"  echo entry: VS of late rows below 90% of settled at {T_END_NS} ns", "end"]
    for f in ["vs_end_frac", "vs_settled_mv", "vs_settled_min_mv", "vga_mv", "vs_peak_mv",
              "vs_peak_write_mv", "vs_peak_first_min_mv", "wake_ns", "vsb_vs_min_mv",
              "vsb_vs_max_mv", "vsb_vs_entry_min_mv", "vsb_vs_entry_max_mv", "startup_off_v",
              "errors"]:
        C.append(f"print {f}")
    C += [".endc", ".end"]
    return "\n".join(L + C) + "\n"


if __name__ == "__main__":
    out = pathlib.Path(__file__).with_name("entry.sp")
    out.write_text(deck())
    print(f"wrote {out}")
