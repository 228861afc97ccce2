# Kit rppd noise in ngspice

import re

import pytest

from conftest import kit_root, run_ngspice
from komra.noise import BOLTZMANN, read_noise_parts

CURRENT = 10e-6
TEMPERATURE_C = 27.0


def test_rppd_noise_is_4ktr(ngspice):
    """A lone rppd fed by an ideal current source gives 4kTR at its node in .noise."""
    library = kit_root() / "libs.tech/ngspice/models/cornerRES.lib"
    deck = f"""lone rppd noise
.lib {library} res_typ
.temp {TEMPERATURE_C}
ibias 0 a dc {CURRENT} ac 1
xres a 0 0 rppd w=1u l=5u
.control
set num_threads=1
op
print v(a) > op.txt
noise v(a) ibias lin 1 10e6 10e6 1
print all > parts.txt
.endc
.end
"""
    folder = ngspice(deck, kit=True)

    # Read R from the operating point
    match = re.fullmatch(r"v\(a\) = (\S+)", (folder / "op.txt").read_text().strip())
    assert match, "operating point not printed"
    resistance = float(match.group(1)) / CURRENT
    print(f"rppd DC resistance {resistance:.2f} ohm")
    assert 1000 < resistance < 2000

    # Compare the noise with 4kTR
    frequency, total, devices = read_noise_parts(folder / "parts.txt")
    expected = 4 * BOLTZMANN * (TEMPERATURE_C + 273.15) * resistance
    print(f"noise {total**2:.4e} V^2/Hz at {frequency:.0e} Hz, 4kTR {expected:.4e} V^2/Hz")
    assert list(devices) == ["n.xres.nr1"]
    assert total**2 == pytest.approx(expected, rel=0.02)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pytest.fail.Exception):
        kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(pytest.fail.Exception):
        kit_root()


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        run_ngspice("title\n.end\n", tmp_path)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        run_ngspice("bad deck\nq1 a b c nomodel\nv1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n", tmp_path)
