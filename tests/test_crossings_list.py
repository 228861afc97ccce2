# Corner crossings list

import collections
import importlib.util
import sys
import tomllib

from conftest import ROOT


def load_script():
    # Put the scripts folder on the path, where the script finds its shared module
    if str(ROOT / "scripts") not in sys.path:
        sys.path.insert(0, str(ROOT / "scripts"))
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts/crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def specified_corners():
    with open(ROOT / "signoff/komra.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def test_every_crossing_once():
    expected = 64 + 2 * len(specified_corners())
    print(f"checking the 64 crossings and the VCMI ends, {expected} runs in all")
    corners = load_script().crossings()
    names = [corner["name"] for corner in corners]
    assert len(corners) == expected and len(set(names)) == expected
    crossed = {(c["process"], c["hbt"], c["res"], c["cap"], c["vdd"], c["temp"]) for c in corners[:64]}
    assert len(crossed) == 64
    assert {c["process"] for c in corners[:64]} == {"ss", "ff"}
    assert {c["vdd"] for c in corners[:64]} == {2.375, 2.625}
    assert {c["temp"] for c in corners[:64]} == {-20, 85}
    assert all(c["params"] == {"vcmi": 2.0, "iref": 200e-6} for c in corners[:64])


def test_vcmi_ends_at_the_specified_corners():
    specified = specified_corners()
    print(f"checking VCMI 1.95 and 2.05 V at {', '.join(specified)}")
    ends = load_script().crossings()[64:]
    count = collections.Counter(corner["name"].rsplit("_", 1)[0] for corner in ends)
    assert count == {name: 2 for name in specified}
    for corner in ends:
        base = specified[corner["name"].rsplit("_", 1)[0]]
        assert {key: value for key, value in corner.items() if key not in ("name", "params")} == {
            key: value for key, value in base.items() if key not in ("name", "params")
        }
        assert corner["params"]["iref"] == base["params"]["iref"]
    assert sorted(corner["params"]["vcmi"] for corner in ends) == [1.95] * len(specified) + [2.05] * len(specified)
