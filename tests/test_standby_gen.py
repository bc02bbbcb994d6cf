import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name):
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gen = load("standby_gen")


def branches(text):
    """The .ic node lists of the three .if branches, in order."""
    parts = re.split(r"^\.(?:if|elseif) \(pat == (\d)\)$", text, flags=re.M)
    out = {}
    for k in range(1, len(parts), 2):
        body = parts[k + 1].split(".endif")[0]
        ic = " ".join(line[3:] if line.startswith(".ic") else line[1:]
                      for line in body.split(".nodeset")[0].splitlines() if line.strip())
        out[int(parts[k])] = re.findall(r"v\(([^)]+)\)", ic)
    return out


def test_stored_words():
    assert [gen.stored(0, 0, c) for c in range(4)] == [1, 0, 1, 0]
    assert [gen.stored(0, 1, c) for c in range(4)] == [0, 1, 0, 1]
    assert gen.stored(1, 5, 7) == 0
    assert gen.stored(2, 5, 7) == 1


def test_unknown_pattern_fails():
    with pytest.raises(ValueError):
        gen.stored(3, 0, 0)
    with pytest.raises(ValueError):
        gen.stored(-1, 0, 0)


def test_each_branch_holds_its_own_high_nodes():
    got = branches(gen.deck())
    assert sorted(got) == [0, 1, 2]
    for pat, nodes in got.items():
        assert len(nodes) == 256
    assert "xm.xarray.xrow0.xc0.a" in got[0] and "xm.xarray.xrow0.xc1.b" in got[0]
    assert "xm.xarray.xrow1.xc0.b" in got[0] and "xm.xarray.xrow1.xc1.a" in got[0]
    assert all(n.endswith(".b") for n in got[1])
    assert all(n.endswith(".a") for n in got[2])


def test_committed_deck_is_current():
    assert (ROOT / "benches" / "standby.sp").read_text() == gen.deck()


def test_case_names():
    assert [gen.case_name(k) for k in range(6)] == ["cb_low", "zero_low", "one_low",
                                                     "cb_high", "zero_high", "one_high"]
    with pytest.raises(ValueError):
        gen.case_name(6)
    with pytest.raises(ValueError):
        gen.case_name(-1)


def test_other_inputs_follow_the_level():
    text = gen.deck()
    for pin in ["EN", "WE", "A0", "A3", "D0", "D15"]:
        assert f"V{pin} {pin}_S 0 {{lvl*vdd}}" in text
    assert "VSLEEP SLEEP_S 0 {vdd}" in text
    assert "VCLK CLK_S 0 0" in text
    assert "XBCLK CLK CLK_S VDRV 0 sg13g2_buf_4" in text
    assert "XBEN EN EN_S VDRV 0 sg13g2_buf_2" in text


def run_worst(tmp_path, values, skip=None, flips=None):
    """The deck's worst-case lines on made-up figures, through ngspice."""
    lines = ["worst case pick", "V1 a 0 1", "R1 a 0 1", ".control", "op"]
    for k, v in enumerate(values):
        if k == skip:
            continue
        lines += [f"set tr_{k} = {v}", f"set dc_{k} = {v + 1}", f"set flips_{k} = {(flips or {}).get(k, 0)}",
                  f"set vsmin_{k} = 0.5", f"set vsmax_{k} = 0.{k + 1}", f"set vga_{k} = 0.4",
                  f"set vddp_{k} = 0.01", f"set vs_start_{k} = 0.6", f"set vs_end_{k} = 0.61"]
        lines += [f"set m_{b}_{k} = {k + 1}e-9" for b, _p in gen.BLOCKS]
    lines += gen.worst_case() + [".endc", ".end"]
    deck = "\n".join(lines) + "\n"
    path = tmp_path / "worst.sp"
    path.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, flags=re.M))
    return r.returncode, {k: float(v) for k, v in figures.items()}, r.stdout


def test_worst_case_is_the_highest_in_either_order(tmp_path):
    rc, f, _out = run_worst(tmp_path, [90, 95, 91, 101, 105.85, 97])
    assert rc == 0
    assert f["i_na"] == pytest.approx(105.85)
    assert (f["worst_pattern"], f["worst_inputs_high"]) == (1, 1)
    assert f["i_arr_na"] == pytest.approx(5.0)
    assert f["vs_mv"] == pytest.approx(500.0)
    rc, f, _out = run_worst(tmp_path, [105.85, 95, 91, 101, 90, 97])
    assert rc == 0
    assert f["i_na"] == pytest.approx(105.85)
    assert (f["worst_pattern"], f["worst_inputs_high"]) == (0, 0)
    assert f["i_arr_na"] == pytest.approx(1.0)


def test_missing_case_or_changed_bit_fails(tmp_path):
    rc, f, out = run_worst(tmp_path, [90, 95, 91, 101, 105.85, 97], skip=3)
    assert rc != 0 and "i_na" not in f and "case 3 (cb_high) gave no figure" in out
    rc, f, out = run_worst(tmp_path, [90, 95, 91, 101, 105.85, 97], flips={2: 1})
    assert rc != 0 and "i_na" not in f


def test_latches_start_cleared_with_masters_at_the_input():
    text = gen.deck().replace("\n+ ", " ").replace("\n+", " ")
    assert "v(xm.sleepq)={vdd} v(xm.xlsleep.sb)=0" in text
    for q, inst in [("enq", "xlen"), ("weq", "xlwe"), ("aq0", "xla0"), ("aq3", "xla3")]:
        assert f"v(xm.{q})=0 v(xm.{inst}.sb)={{vdd}}" in text
        assert f"v(xm.{inst}.m)={{lvl*vdd}} v(xm.{inst}.mb)={{(1-lvl)*vdd}}" in text
