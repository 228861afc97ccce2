# Corner crossings list

import collections
import sys
import tomllib

from conftest import ROOT, load_script


def test_every_crossing_once():
    print("checking the 64 crossings and the 20 VCMI points")
    corners = load_script("crossings").crossings()
    names = [corner["name"] for corner in corners]
    assert len(corners) == 84 and len(set(names)) == 84
    crossed = {(c["process"], c["hbt"], c["res"], c["cap"], c["vdd"], c["temp"]) for c in corners[:64]}
    assert len(crossed) == 64
    assert {c["process"] for c in corners[:64]} == {"ss", "ff"}
    assert {c["vdd"] for c in corners[:64]} == {2.375, 2.625}
    assert {c["temp"] for c in corners[:64]} == {-20, 85}
    assert all(c["params"] == {"vcmi": 2.0, "iref": 200e-6} for c in corners[:64])


def test_vcmi_points_at_the_specified_corners():
    with open(ROOT / "signoff/komra.limits.toml", "rb") as handle:
        specified = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    ends = load_script("crossings").crossings()[64:]
    count = collections.Counter(corner["name"].rsplit("_", 1)[0] for corner in ends)
    assert count == {name: 4 for name in specified}
    for corner in ends:
        base = specified[corner["name"].rsplit("_", 1)[0]]
        assert {key: value for key, value in corner.items() if key not in ("name", "params")} == {
            key: value for key, value in base.items() if key not in ("name", "params")
        }
        assert corner["params"]["iref"] == base["params"]["iref"]
    assert sorted(corner["params"]["vcmi"] for corner in ends) == [1.90] * 5 + [1.95] * 5 + [2.05] * 5 + [2.10] * 5


def window_case(missed):
    """Return the crossings and one result a run, with a miss at each named crossing."""
    script = load_script("crossings")
    corners = script.crossings()
    results = []
    for corner in corners[64:]:
        status = "missed" if corner["name"] in missed else "met on the extracted layout"
        results.append({"corner": corner["name"], "bench": "ac", "failure": None,
                        "rows": [{"name": "gain_hg", "Worst": "13.9", "Unit": "dB", "Status": status}]})
    return script, corners, results


def test_vcmi_window_stops_at_the_first_miss():
    print("checking the VCMI window against planted misses on both sides")
    script, corners, results = window_case({"slow_hot_low_rppd_vcmi2v05", "tt_vcmi1v90"})
    (low, high), points = script.vcmi_window(corners, results)
    assert (low, high) == (1.95, 2.0)
    assert points[2.10] == [] and len(points[2.05]) == 1 and len(points[1.90]) == 1

    # Plant the misses the other way round, so that neither end is fixed
    script, corners, results = window_case({"fast_cold_vcmi1v95", "tt_vcmi2v10"})
    assert script.vcmi_window(corners, results)[0] == (2.0, 2.05)


def test_vcmi_window_counts_a_failed_run_as_a_miss():
    script, corners, results = window_case(set())
    assert script.vcmi_window(corners, results)[0] == (1.90, 2.10)
    failed = next(result for result in results if result["corner"] == "slow_cold_vcmi1v90")
    failed["failure"] = "no figure line for ac at slow_cold_vcmi1v90"
    failed["rows"] = []
    assert script.vcmi_window(corners, results)[0] == (1.95, 2.10)
