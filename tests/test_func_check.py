"""Known-answer tests of benches/func_check.py (the whole-macro bench's measurement)."""
import csv
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import func_check as fc  # noqa: E402

VDD = 1.2
P = 20e-9


def ramp(t, t_start, v0, v1, tr=0.1e-9):
    return v0 + (v1 - v0) * np.clip((t - t_start) / tr, 0, 1)


def make_case(tmp, q_events, i_supply=-1e-3, stuck_bit=None, vddp_peak=1.25):
    """q_events: list of (edge_index, delay_s, new_word, slow_bit, slow_delay). Edge 0 (20 ns)
    enters a sleep released at edge 1; VDDP peaks at vddp_peak at 30 ns and is at VDD elsewhere."""
    t = np.arange(0, 110e-9, 0.01e-9)
    clk = np.zeros_like(t)
    for k in range(1, 6):
        clk = clk + ramp(t, k * P - 0.05e-9, 0, VDD) - ramp(t, k * P + P / 2, 0, VDD)
    q = np.zeros((16, t.size))
    word = 0
    for edge, delay, new, slow_bit, slow_delay in q_events:
        for b in range(16):
            old, nb = (word >> b) & 1, (new >> b) & 1
            if b == stuck_bit and edge == q_events[-1][0]:
                continue
            if old != nb:
                d = slow_delay if b == slow_bit else delay
                q[b] += ramp(t, (edge + 1) * P + d - 0.05e-9, 0, (nb - old) * VDD)
        word = new
    vddp = np.where(t < 20e-9, VDD, np.interp(t, [20e-9, 30e-9, 40e-9], [VDD, vddp_peak, 0.2]))
    vddp = np.where(t > 45e-9, VDD, vddp)
    cols = [t, clk] + list(q) + [np.full_like(t, VDD), np.full_like(t, i_supply), vddp]
    names = ["time", "v(clk)"] + [f"v(q{b})" for b in range(16)] + ["v(vdd)", "i(vvdd)", "vddp"]
    data = tmp / "func.dat"
    with open(data, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.array(cols).T)
    ops = tmp / "ops.csv"
    with open(ops, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["edge", "t_ns", "kind", "sleep", "en", "we", "addr", "data", "expect", "note"])
        w.writerow([0, 20.0, "sleep", 1, 0, 0, 0, "0x0000", "", ""])
        for k, (edge, _, new, _, _) in enumerate(q_events):
            w.writerow([edge, 20.0 * (edge + 1), "read", 0, 1, 0, 0, "0x0000", f"0x{new:04x}", ""])
        w.writerow([len(q_events) + 1, 20.0 * (len(q_events) + 2), "idle", 0, 0, 0, 0, "0x0000", "", ""])
    return data, ops


def run(data, ops):
    return fc.figures(fc.load_data(str(data)), fc.load_ops(str(ops)))


def test_known_answer(tmp_path):
    # edge 1 wakes (3 ns), edge 2 reads with bit 5 slow (2.0 ns), edge 3 reads at 1.5 ns
    data, ops = make_case(tmp_path, [(1, 3.0e-9, 0xFFFF, None, 0),
                                     (2, 1.0e-9, 0x0000, 5, 2.0e-9),
                                     (3, 1.5e-9, 0xFFFF, None, 0)])
    f = run(data, ops)
    assert f["errors"] == 0
    assert f["wake_t_ns"] == pytest.approx(3.0, abs=0.05)
    assert f["access_t_ns"] == pytest.approx(2.0, abs=0.05)
    assert f["read_e_pj"] == pytest.approx(1.2e-3 * 20e-9 * 1e12, rel=0.02)   # 24 pJ, sign of current
    assert f["vddp_sleep1_mv"] == pytest.approx(1250, abs=1)
    assert f["vddp_above_vdd_mv"] == pytest.approx(50, abs=1)
    assert f["vddp_release1_mv"] == pytest.approx(200, abs=1)   # at the release edge, 40 ns


def test_vddp_below_vdd_is_negative(tmp_path):
    f = run(*make_case(tmp_path, [(1, 1e-9, 0xFFFF, None, 0), (2, 1e-9, 0, None, 0)], vddp_peak=0.9))
    assert f["vddp_sleep1_mv"] == pytest.approx(1200, abs=1)   # VDD at the entering edge
    assert f["vddp_above_vdd_mv"] == pytest.approx(0, abs=1)


def test_first_edge_is_a_release(tmp_path):
    data, ops = make_case(tmp_path, [(1, 1e-9, 0xFFFF, None, 0), (2, 4e-9, 0, None, 0),
                                     (3, 1e-9, 0xFFFF, None, 0)])
    text = ops.read_text().splitlines()
    ops.write_text("\n".join([text[0], text[1].replace("sleep,1", "idle,0")] + text[2:]) + "\n")
    f = run(data, ops)
    assert "vddp_sleep1_mv" not in f
    assert "wake_t_ns" not in f                       # edge 1 follows an idle edge, not a sleep
    assert f["access_t_ns"] == pytest.approx(4.0, abs=0.05)

def test_worst_in_both_orders(tmp_path):
    a = tmp_path / "a"
    b = tmp_path / "b"
    a.mkdir()
    b.mkdir()
    fa = run(*make_case(a, [(1, 1e-9, 0xFFFF, None, 0), (2, 1.2e-9, 0, None, 0), (3, 2.6e-9, 0xFFFF, None, 0)]))
    fb = run(*make_case(b, [(1, 1e-9, 0xFFFF, None, 0), (2, 2.6e-9, 0, None, 0), (3, 1.2e-9, 0xFFFF, None, 0)]))
    assert fa["access_t_ns"] == pytest.approx(2.6, abs=0.05)
    assert fb["access_t_ns"] == pytest.approx(2.6, abs=0.05)


def test_wrong_bit_counts_and_spoils_access(tmp_path):
    f = run(*make_case(tmp_path, [(1, 1e-9, 0xFFFF, None, 0), (2, 1e-9, 0, None, 0),
                                  (3, 1e-9, 0xFFFF, None, 0)], stuck_bit=3))
    assert f["errors"] == 1
    assert f["access_t_ns"] == pytest.approx(20.0, abs=0.1)


def test_missing_and_garbled_inputs_fail(tmp_path):
    data, ops = make_case(tmp_path, [(1, 1e-9, 0xFFFF, None, 0), (2, 1e-9, 0, None, 0)])
    cmd = [sys.executable, str(ROOT / "benches" / "func_check.py")]
    assert subprocess.run(cmd + [str(tmp_path / "none.dat"), str(ops)]).returncode != 0
    bad = tmp_path / "bad.dat"
    bad.write_text(data.read_text().replace("v(q7)", "v(qx)"))
    assert subprocess.run(cmd + [str(bad), str(ops)]).returncode != 0
    novddp = tmp_path / "novddp.dat"
    novddp.write_text(data.read_text().replace("vddp", "vddx", 1))
    assert subprocess.run(cmd + [str(novddp), str(ops)]).returncode != 0
    assert subprocess.run(cmd + ["nosuchdeck"]).returncode != 0
    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(data.read_text().splitlines()[:4000]) + "\n1.0 nan\n")
    assert subprocess.run(cmd + [str(cut), str(ops)]).returncode != 0
    badops = tmp_path / "badops.csv"
    badops.write_text(ops.read_text().replace("0xffff", "zz"))
    assert subprocess.run(cmd + [str(data), str(badops)]).returncode != 0
    assert subprocess.run(cmd + [str(data), str(ops)]).returncode == 0
