# S-parameter measurement tests

import numpy as np
import pytest
import skrf

from komra.sparam import k_min, least_k, mixed_mode, read_sparameters, rollett_k

GM = 0.2
PORT_OHM = 50.0


def amplifier(reverse_siemens, frequencies=(1e9, 5e9, 10e9)):
    """Return the 4-port INP, INN, OUTP, OUTN of a known differential amplifier."""
    # Stamp the nodal admittances
    # Each input has 50 ohm to ground and each output pair has 100 ohm across it. A
    # transconductance GM runs from each input to its own output and a small one back.
    y = np.zeros((4, 4))
    inp, inn, outp, outn = range(4)
    y[inp, inp] += 1 / 50
    y[inn, inn] += 1 / 50
    for a, b in ((outp, outp), (outn, outn)):
        y[a, b] += 1 / 100
    y[outp, outn] -= 1 / 100
    y[outn, outp] -= 1 / 100
    y[outp, inp] -= GM
    y[outn, inn] -= GM
    y[inp, outp] -= reverse_siemens
    y[inn, outn] -= reverse_siemens

    # Convert to S with 50 ohm on every port
    identity = np.eye(4)
    s = (identity - PORT_OHM * y) @ np.linalg.inv(identity + PORT_OHM * y)
    frequency = skrf.Frequency.from_f(np.array(frequencies), unit="Hz")
    return skrf.Network(frequency=frequency, s=np.repeat(s[None], len(frequencies), axis=0), z0=PORT_OHM)


# The half circuit has input 50 ohm, load 50 ohm, forward GM and reverse g. With g = 1 mS
# it gives Sdd11 = Sdd22 = 1/7, Sdd21 = 40/7, Sdd12 = 1/35 and K = 3. With 2 mS, K = 1,
# and with 3 mS, K = 1/3.


def test_known_amplifier_sdd():
    print("checking Sdd of a known differential amplifier")
    sdd = mixed_mode(amplifier(1e-3))
    assert np.allclose(sdd.s[:, 1, 0], 40 / 7, rtol=1e-9)
    assert np.allclose(sdd.s[:, 0, 0], 1 / 7, rtol=1e-9)
    assert np.allclose(sdd.s[:, 1, 1], 1 / 7, rtol=1e-9)
    assert np.allclose(sdd.s[:, 0, 1], 1 / 35, rtol=1e-9)
    assert np.allclose(sdd.z0, 100)


def test_known_amplifier_k():
    print("checking K of the known amplifier against scikit-rf")
    sdd = mixed_mode(amplifier(1e-3))
    assert np.allclose(rollett_k(sdd), 3, rtol=1e-9)
    assert np.allclose(rollett_k(sdd), sdd.stability, rtol=1e-9)
    assert np.allclose(rollett_k(mixed_mode(amplifier(3e-3))), 1 / 3, rtol=1e-9)


def test_reversed_amplifier():
    print("checking the amplifier driven from its outputs")
    network = amplifier(1e-3)
    network.renumber([0, 1, 2, 3], [2, 3, 0, 1])
    sdd = mixed_mode(network)
    assert np.allclose(sdd.s[:, 0, 1], 40 / 7, rtol=1e-9)
    assert np.allclose(sdd.s[:, 1, 0], 1 / 35, rtol=1e-9)
    assert np.allclose(rollett_k(sdd), 3, rtol=1e-9)


def test_swapped_ports_give_wrong_answer():
    print("checking that ports 2 and 3 swapped do not give the known Sdd21")
    network = amplifier(1e-3)
    network.renumber([1, 2], [2, 1])
    sdd = mixed_mode(network)
    assert not np.allclose(sdd.s[:, 1, 0], 40 / 7, rtol=0.1)


def test_k_min_picks_worst_both_orders():
    print("checking the worst pick of K over two ranges")
    stable, unstable = mixed_mode(amplifier(1e-3)), mixed_mode(amplifier(2e-3))
    assert k_min([stable, unstable]) == pytest.approx(1.0, rel=1e-9)
    assert k_min([unstable, stable]) == pytest.approx(1.0, rel=1e-9)
    assert k_min(stable) == pytest.approx(3.0, rel=1e-9)


def test_k_min_frequency_range():
    print("checking that K is read only inside the range")
    stable = mixed_mode(amplifier(1e-3, frequencies=(1e9, 2e9)))
    unstable = mixed_mode(amplifier(3e-3, frequencies=(3e9, 4e9)))
    assert k_min(stable, f_start=0.5e9, f_stop=2.5e9) == pytest.approx(3.0, rel=1e-9)
    assert k_min([stable, unstable]) == pytest.approx(1 / 3, rel=1e-9)
    with pytest.raises(ValueError):
        k_min([stable, unstable], f_start=0.5e9, f_stop=2.5e9)
    with pytest.raises(ValueError):
        k_min([], 1e9, 2e9)


def sweep(reverse_by_frequency):
    """Return the Sdd of the known amplifier with its reverse transconductance set point by point."""
    frequencies = sorted(reverse_by_frequency)
    s = np.concatenate([amplifier(reverse_by_frequency[f], frequencies=(f,)).s for f in frequencies])
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.array(frequencies), unit="Hz"), s=s, z0=PORT_OHM)
    return mixed_mode(network)


def test_least_k_and_its_frequency():
    print("checking the least K and where it lies, worst point in the middle")
    sdd = sweep({10e6: 1e-3, 1e9: 2e-3, 100e9: 1e-3})
    assert least_k(sdd, 10e6, 100e9) == pytest.approx((1.0, 1e9), rel=1e-9)


@pytest.mark.parametrize("worst", [10e6, 100e9])
def test_least_k_at_either_end(worst):
    print(f"checking the least K at {worst:g} Hz")
    reverse = {10e6: 1e-3, 1e9: 1e-3, 100e9: 1e-3}
    reverse[worst] = 3e-3
    assert least_k(sweep(reverse), 10e6, 100e9) == pytest.approx((1 / 3, worst), rel=1e-9)


def test_least_k_ignores_points_outside_band():
    sdd = sweep({1e6: 3e-3, 10e6: 1e-3, 100e9: 2e-3, 200e9: 3e-3})
    assert least_k(sdd, 10e6, 100e9) == pytest.approx((1.0, 100e9), rel=1e-9)


@pytest.mark.parametrize("band", [(1e6, 100e9), (10e6, 200e9)], ids=["low-end-missing", "high-end-missing"])
def test_least_k_refuses_short_sweep(band):
    with pytest.raises(ValueError):
        least_k(sweep({10e6: 1e-3, 100e9: 1e-3}), *band)


@pytest.mark.filterwarnings("ignore:divide by zero")
def test_least_k_refuses_zero_transmission():
    sdd = sweep({10e6: 1e-3, 100e9: 1e-3})
    sdd.s[0, 1, 0] = 0
    with pytest.raises(ValueError):
        least_k(sdd, 10e6, 100e9)


def test_mixed_mode_refuses_wrong_network():
    with pytest.raises(ValueError):
        mixed_mode(amplifier(1e-3).subnetwork([0, 1]))
    network = amplifier(1e-3)
    network.renormalize(75)
    with pytest.raises(ValueError):
        mixed_mode(network)


def write_wrdata(path, network):
    """Write a network in the wrdata form with a single scale and vector names."""
    names = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = []
    for k, f in enumerate(network.f):
        fields = [f]
        for i in range(4):
            for j in range(4):
                fields += [network.s[k, i, j].real, network.s[k, i, j].imag]
        rows.append(" ".join(f"{value:.12e}" for value in fields))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_read_sparameters_round_trip(tmp_path):
    print("checking that a written 4-port reads back")
    network = amplifier(1e-3)
    write_wrdata(tmp_path / "sp.txt", network)
    again = read_sparameters(tmp_path / "sp.txt")
    assert np.allclose(again.s, network.s, rtol=1e-10)
    assert np.allclose(again.f, network.f)
