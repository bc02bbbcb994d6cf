import importlib.util
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "flow" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

# Three interior fingers of one device (the middle one drawn the other way round), its two end
# fingers with the larger outer junction on either side, and a device on another gate.
NETLIST = """* t, extracted by Magic
.subckt t A G B VSS
X0 A G n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
C0 A VSS 1.5f
X1 n G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 A G n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 A G n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 n G A VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 n B VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u pre_layout=0
.ends t"""


def devices(lines):
    return [line for line in lines if re.match(r"X\d+ ", line)]


def test_equal_fingers_become_one_device_with_m():
    out = mf.merge(NETLIST.split("\n"))
    devs = devices(out)
    assert len(devs) == 3
    # X0, X1 (turned) and X2 are equal; X3 and X4 (turned) are the same end finger
    assert devs[0].startswith("X0 A G n VSS") and devs[0].endswith("m=3 pre_layout=0")
    assert devs[1].startswith("X3 A G n VSS") and devs[1].endswith("m=2 pre_layout=0")
    assert "as=0.68p ps=4.68u" in devs[1] and "ad=0.38p pd=2.38u" in devs[1]
    assert devs[2].startswith("X5 ") and devs[2].endswith("m=1 pre_layout=0")
    # other lines stay, in their place
    assert out.index("C0 A VSS 1.5f") == out.index(devs[0]) + 1
    assert out[0] == "* t, extracted by Magic" and out[-1] == ".ends t"


def test_unequal_junctions_are_not_merged():
    a = "X0 A G n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u"
    b = "X1 A G n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u"
    for order in ([a, b], [b, a]):
        assert len(devices(mf.merge(order))) == 2
    c = "X2 A G n VSS sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u"
    assert len(devices(mf.merge([a, c]))) == 2


def test_numbers():
    assert mf.number("0.38p") == pytest.approx(0.38e-12)
    assert mf.number("2.38u") == pytest.approx(2.38e-6)
    assert mf.number("1meg") == pytest.approx(1e6)
    assert mf.number("3") == 3.0
    with pytest.raises(ValueError):
        mf.number("2.38x")


@pytest.mark.parametrize("line", [
    "X0 A G n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u junk",
    "X0 A G n VSS sg13_lv_nmos ad=0.38p pd=2.38u ps=2.38u w=2u l=0.13u",
    "X0 A G n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=2",
    "X0 A G n VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2q l=0.13u",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        mf.merge([line])


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mf.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(SystemExit):
        mf.main(str(tmp_path / "empty.spice"), str(tmp_path / "out.spice"))
    (tmp_path / "cont.spice").write_text(".subckt t A\nX0 A A A A sg13_lv_nmos w=1u\n+ l=0.13u\n.ends\n")
    with pytest.raises(SystemExit):
        mf.main(str(tmp_path / "cont.spice"), str(tmp_path / "out.spice"))


def test_merged_device_equals_its_fingers_in_ngspice(tmp_path):
    """DC current and the 1 MHz admittance at three gate levels: fingers apart and merged."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = NETLIST.split("\n")[2:-1]
    fingers = [l for l in devices(lines) if not l.startswith("X5")]
    merged = [l for l in devices(mf.merge(lines)) if not l.startswith("X5")]

    def placed(line, tag):
        t = line.split()
        t[0] = f"X{tag}{t[0][1:]}"
        t[1:5] = [f"{n}{tag}" if n in ("A", "n") else n for n in t[1:5]]
        return " ".join(t)

    deck = ["* fingers against merged", f".lib {pdk}/models/cornerMOSlv.lib mos_tt",
            "VG G 0 dc 0 ac 1", "VAa Aa 0 0.6", "VNa na 0 0", "VAb Ab 0 0.6", "VNb nb 0 0"]
    deck += [placed(l, "a") for l in fingers] + [placed(l, "b") for l in merged]
    deck += [".control", "foreach vg 0 0.6 1.2", "alter VG dc=$vg", "ac lin 1 1e6 1e6",
             "print i(VAa) i(VAb) i(VNa) i(VNb)", "end", ".endc", ".end"]
    (tmp_path / "t.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk}/osdi/psp103.osdi\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=60)
    got = re.findall(r"^i\(v(\w+)\) = (\S+),(\S+)$", r.stdout, flags=re.M)
    assert len(got) == 12, r.stdout[-2000:]
    val = {}
    for k, (name, re_, im) in enumerate(got):
        val[(k // 4, name)] = (float(re_), float(im))
    for level in range(3):
        for a, b in (("aa", "ab"), ("na", "nb")):
            ra, ia = val[(level, a)]
            rb, ib = val[(level, b)]
            assert ia != 0 and rb == pytest.approx(ra, rel=1e-6, abs=1e-15)
            assert ib == pytest.approx(ia, rel=1e-6)
