import importlib.util
import pathlib
import re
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
