"""Known answers for benches/snm.py (Seevinck's largest square between the butterfly curves)."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SNM_PY = os.path.join(HERE, "..", "benches", "snm.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import snm  # noqa: E402


def step_curves(vm1, vm2, vdd=1.0):
    """Ideal step inverters: curve 1 B = f(A) trips at A = vm1, curve 2 A = g(B) trips at B = vm2."""
    c1 = np.array([[0, vdd], [vm1, vdd], [vm1, 0], [vdd, 0]], float)
    c2 = np.array([[vdd, 0], [vdd, vm2], [0, vm2], [0, vdd]], float)
    return c1, c2


def pwl(t, gain, vdd=1.0):
    """Symmetric piecewise-linear inverter, trip at vdd/2, slope -gain."""
    return np.clip(vdd / 2 - gain * (t - vdd / 2), 0, vdd)


def pwl_curves(gain, vdd=1.0, n=2001):
    t = np.linspace(0, vdd, n)
    return np.column_stack([t, pwl(t, gain, vdd)]), np.column_stack([pwl(t, gain, vdd), t])


def write_file(path, c1, c2):
    """Same layout as the benches' wrdata: A_swept B_out B_swept A_out."""
    np.savetxt(path, np.column_stack([c1[:, 0], c1[:, 1], c2[:, 1], c2[:, 0]]))


def test_step_symmetric_is_half_vdd():
    # lobes are squares of side vdd/2 exactly (a diagonal-length answer would be 0.707, half-side 0.25)
    assert snm.snm(*step_curves(0.5, 0.5)) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("gain", [2.0, 4.0, 10.0])
def test_pwl_inverter_exact(gain):
    # largest square [0, vdd/2 - h] x [vdd/2 + h, vdd], h = vdd / (2 gain): side = vdd/2 (1 - 1/gain)
    expect = 0.5 * (1 - 1 / gain)
    assert snm.snm(*pwl_curves(gain)) == pytest.approx(expect, abs=1e-3)


def test_rectangular_lobes_take_the_short_side():
    # trips A at 0.35, B at 0.45: upper-left lobe 0.35 x 0.55 -> 0.35; lower-right 0.65 x 0.45 -> 0.45
    pos, neg = snm.lobe_squares(*step_curves(0.35, 0.45))
    assert sorted([pos, neg]) == pytest.approx([0.35, 0.45], abs=1e-3)
    assert snm.snm(*step_curves(0.35, 0.45)) == pytest.approx(0.35, abs=1e-3)


def test_unequal_lobes_both_orders():
    # mirror image: the small lobe swaps sides, the worst must follow it
    a = snm.lobe_squares(*step_curves(0.3, 0.5))
    b = snm.lobe_squares(*step_curves(0.7, 0.5))
    assert a[0] == pytest.approx(b[1], abs=1e-3) and a[1] == pytest.approx(b[0], abs=1e-3)
    assert a[0] != pytest.approx(a[1], abs=0.05)
    assert snm.snm(*step_curves(0.3, 0.5)) == pytest.approx(0.3, abs=1e-3)
    assert snm.snm(*step_curves(0.7, 0.5)) == pytest.approx(0.3, abs=1e-3)


def test_monostable_is_zero():
    # curve 2 nearly vertical near A = 0.8 (gain 0.1): one crossing only, on curve 1's low branch
    t = np.linspace(0, 1, 1001)
    c1 = np.column_stack([t, np.where(t < 0.5, 1.0, 0.0)])
    c2 = np.column_stack([0.8 - 0.1 * t, t])
    assert snm.snm(c1, c2) == pytest.approx(0.0, abs=2e-3)


def test_files_worst_of_several(tmp_path):
    write_file(tmp_path / "butterfly_a.dat", *pwl_curves(4.0))
    c1, c2 = step_curves(0.3, 0.5)
    t = np.linspace(0, 1, 1001)
    c1 = np.column_stack([t, np.where(t < 0.3, 1.0, 0.0)])
    c2 = np.column_stack([np.where(t < 0.5, 1.0, 0.0), t])
    write_file(tmp_path / "butterfly_b.dat", c1, c2)
    out = subprocess.run([sys.executable, SNM_PY, "butterfly_a.dat", "butterfly_b.dat"],
                         cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    vals = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(vals["snm_a_mv"]) == pytest.approx(375, abs=1.5)
    assert float(vals["snm_b_mv"]) == pytest.approx(300, abs=1.5)
    assert float(vals["snm_mv"]) == pytest.approx(300, abs=1.5)


def run(args, cwd):
    return subprocess.run([sys.executable, SNM_PY, *args], cwd=cwd, capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    r = run(["butterfly_none.dat"], tmp_path)
    assert r.returncode != 0 and "snm_mv" not in r.stdout


def test_no_files_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, SNM_PY], cwd=tmp_path, capture_output=True, text=True, env=env)
    assert r.returncode != 0


def test_empty_file_fails(tmp_path):
    (tmp_path / "butterfly_e.dat").write_text("")
    assert run(["butterfly_e.dat"], tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "butterfly_g.dat").write_text("0 1 0 1\nnot a number here\n" * 20)
    assert run(["butterfly_g.dat"], tmp_path).returncode != 0


def test_wrong_columns_fails(tmp_path):
    np.savetxt(tmp_path / "butterfly_c.dat", np.zeros((50, 3)))
    assert run(["butterfly_c.dat"], tmp_path).returncode != 0


def test_nan_fails(tmp_path):
    c1, c2 = pwl_curves(4.0)
    c1[5, 1] = np.nan
    write_file(tmp_path / "butterfly_n.dat", c1, c2)
    assert run(["butterfly_n.dat"], tmp_path).returncode != 0
