#!/usr/bin/env python3
import csv
import pathlib

from spice_text import wrap

PERIOD_NS = 20.0
T0_NS = 20.0            # first rising edge; the run starts from the asleep DC solution
EDGE_NS = 0.1           # 10-90 % edges of every source
TAIL_NS = 1.0           # past the last rising edge
R_SRC = 200             # ohm, each input pin's driver
WORDS = 16
BITS = 16
VS_SET = 0.30           # V, node set of the rows' clamped sources
MACRO = "xmacro.xcore"
DRAWN_ROW = 15          # rowcrit in array_drawn (spice/gen_levels.py)


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


def inverse(word):
    return ~word & 0xFFFF


class Sequence:
    def __init__(self, stored):
        self.mem = dict(stored)
        self.ops = []

    def op(self, kind, addr=0, data=0, note=""):
        en = 1 if kind in ("read", "write", "write_release") else 0
        we = 1 if kind in ("write", "write_release") else 0
        expect = self.mem.get(addr) if kind == "read" else None
        if kind == "write":
            self.mem[addr] = data
        self.ops.append(dict(kind=kind, sleep=1 if kind == "sleep" else 0, en=en, we=we, addr=addr,
                             data=data, expect=expect, note=note))

    def read_all(self, note):
        self.op("read", 0, note=note)
        for r in range(1, WORDS):
            self.op("read", r)

    def write_all(self, word_of):
        for r in range(WORDS):
            self.op("write", r, word_of(r))


def main_sequence():
    """Long sleep (the DC start) holding the inverse, one word read on its release, then the
    checkerboard and its inverse each written, kept through a sleep and read on its release. The
    other words after the long sleep are read in cases, to keep func within a CI run's time."""
    stored = {r: inverse(checkerboard(r)) for r in range(WORDS)}
    s = Sequence(stored)
    s.op("read", 0, note="release after a long sleep")
    s.write_all(checkerboard)
    s.op("sleep")
    s.read_all("release edge read")
    s.write_all(lambda r: inverse(checkerboard(r)))
    s.op("sleep")
    s.read_all("release edge read")
    s.op("idle")
    return stored, s.ops


def case_sequence():
    """Release-edge write, all-0 and all-1 words with their neighbours, reads of 0 then 1 in every
    column, and sleeps of one, two and three cycles."""
    stored = {r: checkerboard(r) for r in range(WORDS)}
    s = Sequence(stored)
    s.op("write_release", 5, 0x0F0F, note="write on the release edge, not performed")
    s.op("read", 0, note="every word after a long sleep")
    for r in range(1, WORDS):
        s.op("read", r)
    s.op("write", 3, 0x0000)
    s.op("write", 12, 0xFFFF)
    for r in (2, 4, 11, 13):
        s.op("read", r, note="neighbour after a write")
    s.op("read", 3)
    s.op("read", 12, note="0 then 1 in every column")
    s.op("sleep")
    s.op("read", 3, note="release after one cycle")
    s.op("read", 12)
    s.op("sleep")
    s.op("sleep")
    s.op("read", 12, note="release after two cycles")
    s.op("read", 3)
    for _ in range(3):
        s.op("sleep")
    s.op("read", 5, note="release after three cycles")
    s.op("idle")
    return stored, s.ops


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def level_wave(values, initial):
    """Each value is set at the falling edge before its rising edge."""
    pts = [(0.0, "{vdd}" if initial else "0")]
    cur = initial
    for k, v in enumerate(values):
        if v != cur:
            t = T0_NS + k * PERIOD_NS - PERIOD_NS / 2
            pts += [(t, "{vdd}" if cur else "0"), (t + EDGE_NS / 0.8, "{vdd}" if v else "0")]
            cur = v
    return pts


def initial_state(stored):
    """Asleep with CLK low: .ic on every bistable node's high side, node sets for the rest. Node
    sets alone were lost in gmin stepping in the standby bench and left the cells metastable."""
    ic, ns = [], []
    for r in range(WORDS):
        row = f"{MACRO}.xarray.xrow{r}"
        # the drawn row is one flat extracted netlist: its cells' nodes are xcN_a, its WL is inside
        sep, wl = ("_", f"{row}.wl") if r == DRAWN_ROW else (".", f"{MACRO}.xarray.wl{r}")
        for c in range(BITS):
            a, b = f"v({row}.xc{c}{sep}a)", f"v({row}.xc{c}{sep}b)"
            hi, lo = (a, b) if (stored[r] >> c) & 1 else (b, a)
            ic.append(f"{hi}={{vdd}}")
            ns.append(f"{lo}={VS_SET}")
        ns += [f"v({row}.vs)={VS_SET}", f"v({row}.vsb)={VS_SET}", f"v({wl})=0"]
    ns += [f"v({MACRO}.bl{c})={{vdd}}" for c in range(BITS)]
    ns += [f"v({MACRO}.{n})=0" for n in ("vddp", "pre_n", "lift", "clkg", "ready", "rst_n", "stby_n")]
    ns += [f"v({MACRO}.{n})={{vdd}}" for n in ("iso", "stby")]
    st = {"nr": 0, "id1": 0, "isod": 1, "sbn": 0, "e1": 0, "stbyd": 1, "hon": 0, "h1": 1, "h2": 0,
          "hg": 1, "vgb": 1}
    ns += [f"v({MACRO}.xstby.{n})=" + ("{vdd}" if v else "0") for n, v in st.items()]
    for inst, q, d in [("xlsleep", "sleepq", 1), ("xlen", "enq", 0), ("xlwe", "weq", 0),
                       ("xla0", "aq0", 0), ("xla1", "aq1", 0), ("xla2", "aq2", 0), ("xla3", "aq3", 0)]:
        hi, lo = ("{vdd}", "0") if d else ("0", "{vdd}")
        ic += [f"v({MACRO}.{q})={hi}", f"v({MACRO}.{inst}.sb)={lo}"]
        ns += [f"v({MACRO}.{inst}.m)={hi}", f"v({MACRO}.{inst}.mb)={lo}"]
    return wrap(ic, ".ic") + wrap(ns, ".nodeset")


def write_stim(stored, ops, path, step_max_ns):
    n = len(ops)
    lines = ["* generated by benches/func_gen.py",
             "VVDD VDD 0 {vdd}",
             "VCLK CLK_S 0 pulse(0 {{vdd}} {0}n {1}n {1}n {2}n {3}n)".format(
                 T0_NS - EDGE_NS / 1.6, EDGE_NS / 0.8, PERIOD_NS / 2 - EDGE_NS / 0.8, PERIOD_NS),
             f"RCLK CLK_S CLK {R_SRC}"]
    waves = {"SLEEP": level_wave([o["sleep"] for o in ops], 1),
             "EN": level_wave([o["en"] for o in ops], 0),
             "WE": level_wave([o["we"] for o in ops], 0)}
    for b in range(4):
        waves[f"A{b}"] = level_wave([(o["addr"] >> b) & 1 for o in ops], 0)
    for b in range(BITS):
        waves[f"D{b}"] = level_wave([(o["data"] >> b) & 1 if o["we"] else 0 for o in ops], 0)
    for pin, pts in waves.items():
        lines.append(f"V{pin} {pin}_S 0 {pwl(pts)}")
        lines.append(f"R{pin} {pin}_S {pin} {R_SRC}")
    lines.append("* ASLEEP AT THE START")
    lines += initial_state(stored)
    # the run ends just past the last edge, which only closes the last read's window
    lines.append(f".tran 200p {T0_NS + (n - 1) * PERIOD_NS + TAIL_NS:.1f}n 0 {step_max_ns}n")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_ops(ops, path):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["edge", "t_ns", "kind", "sleep", "en", "we", "addr", "data", "expect", "note"])
        for k, o in enumerate(ops):
            w.writerow([k, f"{T0_NS + k * PERIOD_NS:.1f}", o["kind"], o["sleep"], o["en"], o["we"],
                        o["addr"], f"0x{o['data']:04x}",
                        "" if o["expect"] is None else f"0x{o['expect']:04x}", o["note"]])


if __name__ == "__main__":
    here = pathlib.Path(__file__).parent
    # Both decks keep a 200 ps largest step. The charge tolerance lets the step grow through a
    # slow write flip and across ISO's edges, and with 2 ns the runs stopped there at tt
    # (doc/failures.rst).
    for name, make, step_max_ns in (("func", main_sequence, 0.2), ("cases", case_sequence, 0.2)):
        stored, ops = make()
        write_stim(stored, ops, here / f"{name}_stim.sp", step_max_ns)
        write_ops(ops, here / f"{name}_ops.csv")
        print(f"{name}: {len(ops)} edges, {sum(o['kind'] == 'read' for o in ops)} reads")
