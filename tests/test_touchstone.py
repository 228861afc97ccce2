# Touchstone files


import numpy as np
import pytest
import skrf

from conftest import load_script
from test_sparam import amplifier, write_wrdata


def test_known_amplifier_round_trip(tmp_path):
    print("writing a known amplifier as Touchstone and reading it back")
    touchstone = load_script("touchstone")
    known = amplifier(1e-3, frequencies=(1e9, 5e9, 10e9, 20e9))
    write_wrdata(tmp_path / "sp_hg.txt", known)
    touchstone.write_touchstone(tmp_path / "sp_hg.txt", tmp_path / "komra_hg_tt.s4p", "known amplifier")
    back = skrf.Network(str(tmp_path / "komra_hg_tt.s4p"))
    assert back.nports == 4
    assert np.allclose(back.f, known.f)
    assert np.allclose(back.z0, 50)
    assert np.allclose(back.s, known.s, rtol=1e-6, atol=1e-9)

    # Check that the ports keep their order, since OUTP from INP is the large forward term
    assert np.allclose(abs(back.s[:, 2, 0]), abs(known.s[:, 2, 0]))
    assert abs(back.s[0, 2, 0]) > 10 * abs(back.s[0, 0, 2])


def test_missing_data_fails(tmp_path):
    touchstone = load_script("touchstone")
    with pytest.raises(OSError):
        touchstone.write_touchstone(tmp_path / "sp_hg.txt", tmp_path / "komra_hg_tt.s4p", "missing")


def test_garbled_data_fails(tmp_path):
    touchstone = load_script("touchstone")
    (tmp_path / "sp_hg.txt").write_text("frequency S_1_1\n1e9 nonsense\n")
    with pytest.raises(ValueError):
        touchstone.write_touchstone(tmp_path / "sp_hg.txt", tmp_path / "komra_hg_tt.s4p", "garbled")
