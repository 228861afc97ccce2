# S-parameter measurements

import itertools
import math

import numpy as np
import skrf

from komra.wrdata import read_wrdata

PORT_OHM = 50.0


def read_sparameters(path, ports=4):
    """Return the ports x ports network that ngspice wrote as S_i_j vectors with wrdata."""
    names = [f"S_{i}_{j}" for i, j in itertools.product(range(1, ports + 1), repeat=2)]
    frequency, vectors = read_wrdata(path, names)
    s = np.zeros((len(frequency), ports, ports), dtype=complex)
    for i, j in itertools.product(range(ports), repeat=2):
        s[:, i, j] = vectors[f"S_{i + 1}_{j + 1}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=PORT_OHM)


def mixed_mode(network):
    """Return the differential 2-port Sdd of a 4-port ordered INP, INN, OUTP, OUTN."""
    if network.nports != 4:
        raise ValueError(f"need 4 ports, got {network.nports}")
    if not np.allclose(network.z0, PORT_OHM):
        raise ValueError("every single-ended port must be 50 ohm")

    # scikit-rf 2.x pairs neighbouring ports (1, 2) and (3, 4), which is the KOMRA port
    # order already, so no renumbering is done. The tests prove the pairing.
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed.subnetwork([0, 1])


def rollett_k(sdd):
    """Return the Rollett stability factor K of a 2-port over frequency."""
    s11, s12, s21, s22 = sdd.s[:, 0, 0], sdd.s[:, 0, 1], sdd.s[:, 1, 0], sdd.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def least_k(sdd, f_start, f_stop):
    """Return the least K of a 2-port from f_start to f_stop in Hz, and the frequency where it lies."""
    # Refuse data that stops short of either end, since a cut sweep would hide its worst point
    tolerance = 1e-6
    if sdd.f.size == 0 or sdd.f[0] > f_start * (1 + tolerance) or sdd.f[-1] < f_stop * (1 - tolerance):
        raise ValueError(f"data does not span {f_start:g} to {f_stop:g} Hz")
    inside = (sdd.f >= f_start * (1 - tolerance)) & (sdd.f <= f_stop * (1 + tolerance))
    k = rollett_k(sdd)[inside]
    if not np.all(np.isfinite(k)):
        raise ValueError("K is NaN or infinite, so S12 or S21 is zero or the data is bad")
    i = int(np.argmin(k))
    return float(k[i]), float(sdd.f[inside][i])


def k_min(networks, f_start=0.0, f_stop=math.inf):
    """Return the least K of one or more 2-ports from f_start to f_stop in Hz."""
    if isinstance(networks, skrf.Network):
        networks = [networks]
    if not networks:
        raise ValueError("no network")

    least = math.inf
    for sdd in networks:
        inside = (sdd.f >= f_start) & (sdd.f <= f_stop)
        if not inside.any():
            raise ValueError(f"no frequency point from {f_start} to {f_stop} Hz")
        k = rollett_k(sdd)[inside]
        if not np.all(np.isfinite(k)):
            raise ValueError("K is NaN or infinite, so S12 or S21 is zero or the data is bad")
        least = min(least, float(k.min()))
    return least
