import importlib.util
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def write(tmp_path, shapes, name="t.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for pair, (x0, y0, x1, y1) in shapes:
        index = layout.layer(*pair)
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(rules.ACTIV, (x, y, x + 1, y + 1)), (rules.PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(x, y, w=1.0, h=1.0):
    return [(rules.ACTIV, (x, y, x + w, y + h))]


# LATCH-UP TIE DISTANCE
def test_tie_distance_known(tmp_path):
    # far corner of the N+ box is 24 um in x and 1 um in y from the tie's edge
    path = write(tmp_path, tie(0, 0) + nplus(24, 0, 1, 2))
    _, lu_max, errors, _ = rules.check(path)
    assert lu_max == pytest.approx((24.0 ** 2 + 1.0 ** 2) ** 0.5, abs=0.01)
    assert errors == 1


def test_tie_distance_near_passes(tmp_path):
    path = write(tmp_path, tie(0, 0) + nplus(10, 0))
    _, lu_max, errors, _ = rules.check(path)
    assert lu_max == pytest.approx(10.0, abs=0.01)
    assert errors == 0


@pytest.mark.parametrize("order", [(5, 28), (28, 5)])
def test_tie_distance_worst_in_both_orders(tmp_path, order):
    shapes = tie(0, 0)
    for x in order:
        shapes += nplus(x, 0, 1, 1)
    _, lu_max, errors, _ = rules.check(write(tmp_path, shapes))
    assert lu_max == pytest.approx(28.0, abs=0.01)
    assert errors == 1


def test_active_in_nwell_is_not_nplus(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0) + [(rules.NWELL, (39, -1, 42, 2))]
    _, lu_max, errors, _ = rules.check(write(tmp_path, shapes))
    assert lu_max == 0.0 and errors == 0


def test_no_tie_fails(tmp_path, capsys):
    path = write(tmp_path, nplus(0, 0))
    assert rules.main(["rules.py", path]) == 1
    assert "no substrate tie" in capsys.readouterr().err


# WIDE-METAL SPACING
M1 = rules.METALS["Metal1"]
M2 = rules.METALS["Metal2"]


def test_wide_metal1_close_neighbour(tmp_path):
    # 0.5 um wide line, neighbour 0.20 um away over a 2 um run
    path = write(tmp_path, [(M1, (0, 0, 2, 0.5)), (M1, (0, 0.7, 2, 0.9))])
    assert len(rules.check(path)[3]) == 1


def test_wide_metal1_spaced_passes(tmp_path):
    path = write(tmp_path, [(M1, (0, 0, 2, 0.5)), (M1, (0, 0.73, 2, 0.93))])
    assert rules.check(path)[3] == []


def test_narrow_metal1_not_judged(tmp_path):
    path = write(tmp_path, [(M1, (0, 0, 2, 0.3)), (M1, (0, 0.5, 2, 0.7))])
    assert rules.check(path)[3] == []


def test_short_run_not_judged(tmp_path):
    path = write(tmp_path, [(M1, (0, 0, 2, 0.5)), (M1, (0.5, 0.7, 1.3, 0.9))])
    assert rules.check(path)[3] == []


def test_metal2_threshold_is_not_metal1s(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    shapes = [(M2, (0, 0, 2, 0.35)), (M2, (0, 0.55, 2, 0.75))]
    assert rules.check(write(tmp_path, shapes))[3] == []
    shapes = [(M2, (0, 0, 2, 0.45)), (M2, (0, 0.65, 2, 0.85))]
    assert len(rules.check(write(tmp_path, shapes, "b.gds"))[3]) == 1


def test_very_wide_line_needs_0p6(tmp_path):
    shapes = [(M2, (0, 0, 12, 12)), (M2, (0, 12.5, 12, 12.8))]
    found = rules.check(write(tmp_path, shapes))[3]
    assert [space for _, space, _, _ in found] == [0.6]


def test_figures_printed(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + nplus(3, 0) + [(M1, (0, 0, 2, 0.5)), (M1, (0, 0.7, 2, 0.9))])
    assert rules.main(["rules.py", path]) == 0
    out = capsys.readouterr().out
    assert "lu_b_max_um = 3.000" in out
    assert "lu_b_errors = 0" in out
    assert "wide_space_errors = 1" in out


# BAD INPUT
def test_missing_file_fails(tmp_path):
    assert rules.main(["rules.py", str(tmp_path / "none.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    assert rules.main(["rules.py", str(path)]) == 1


def test_no_argument_fails():
    assert rules.main(["rules.py"]) == 2


# NETLIST OF THE JUDGED CIRCUIT
def test_netlist_names_the_cell(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + nplus(3, 0))
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt other A B\n.ends\n.SUBCKT top VDD VSS\n.ends\n")
    assert rules.main(["rules.py", "--netlist", str(netlist), path]) == 0
    assert "lu_b_max_um = 3.000" in capsys.readouterr().out


def test_netlist_without_the_cell_fails(tmp_path):
    path = write(tmp_path, tie(0, 0) + nplus(3, 0))
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    assert rules.main(["rules.py", "--netlist", str(netlist), path]) == 1


def test_missing_netlist_fails(tmp_path):
    path = write(tmp_path, tie(0, 0) + nplus(3, 0))
    assert rules.main(["rules.py", "--netlist", str(tmp_path / "none.spice"), path]) == 1
    assert rules.main(["rules.py", "--netlist"]) == 2
