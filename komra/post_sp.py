# Figures of the sp bench

import os
import pathlib

import numpy as np

from komra import ac
from komra.sparam import least_k, mixed_mode, read_sparameters

BAND_HZ = (10e6, 100e9)
GAIN_HZ = 5e9


def range_figures(path):
    sdd = mixed_mode(read_sparameters(path))
    k, frequency = least_k(sdd, *BAND_HZ)
    gain = ac.value_at(sdd.f, 20 * np.log10(np.abs(sdd.s[:, 1, 0])), GAIN_HZ)
    return k, frequency, gain


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name in ("hg", "lg"):
        path = folder / f"sp_{name}.txt"
        print(f"reading {path}")
        k, frequency, gain = range_figures(path)
        print(f"k_min = {k:.4f}")
        print(f"least K of range {name} lies at {frequency / 1e9:.4g} GHz")
        print(f"Sdd21 of range {name} at 5 GHz is {gain:.3f} dB with 100 ohm differential ports")


if __name__ == "__main__":
    main()
