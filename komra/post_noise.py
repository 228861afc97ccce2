# Figures of the noise bench

import math
import os
import pathlib

from komra.noise import noise_figure_db, noise_shares, read_noise_parts
from komra.wrdata import read_wrdata

SOURCE_OHM = 100.0
GROUPS = {
    "feedback resistors Rf1 and Rf2": ["*.xcore.xrf*"],
    "pair transistors": ["*.xcore.xqp*", "*.xcore.xqn*"],
    "emitter degeneration resistors": ["*.xcore.xrep*", "*.xcore.xren*"],
    "collector loads": ["*.xcore.xrcp.*", "*.xcore.xrcn.*"],
    "followers and their collector supply": ["*.xout.*"],
    "bias mirror and tail": ["*.xbias.*"],
    "common-mode loop": ["*.xcmfb.*"],
    "LG switch": ["*.xcore.xmsp.*", "*.xcore.xmsn.*"],
}


def figures(folder):
    """Return the frequency, the noise figure in dB and the group shares in percent."""
    print(f"reading {folder / 'noise_gain.txt'}")
    gain_frequency, vectors = read_wrdata(folder / "noise_gain.txt", ["outd"])
    print(f"reading {folder / 'noise_parts.txt'}")
    frequency, total, devices = read_noise_parts(folder / "noise_parts.txt")

    # Check that gain and noise come from one frequency
    if gain_frequency.size != 1 or not math.isclose(gain_frequency[0], frequency, rel_tol=1e-9):
        raise ValueError(f"gain at {list(gain_frequency)} Hz but noise at {frequency} Hz")

    gain = complex(vectors["outd"][0])
    nf = float(noise_figure_db(total**2, gain, source_ohm=SOURCE_OHM))
    return frequency, gain, nf, noise_shares(total, devices, GROUPS)


def main():
    frequency, gain, nf, shares = figures(pathlib.Path(os.environ["SIGNOFF_DIR"]))
    print(f"transducer gain at {frequency / 1e9:g} GHz is {20 * math.log10(2 * abs(gain)):.3f} dB")
    print(f"nf_db = {nf:.4f}")
    for group, share in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"noise share of {group}: {share:.1f} %")


if __name__ == "__main__":
    main()
