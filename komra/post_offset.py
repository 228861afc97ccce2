# Figures of the offset bench

import os
import pathlib

import numpy as np

from komra.offset import input_offset
from komra.wrdata import read_wrdata


def range_offset(folder, name):
    """Return the input-referred offset in volts of one range, from its two half sweeps."""
    # The deck sweeps outward from zero in two halves, so the falling half is turned round
    # and joined to the rising one at their shared zero point.
    halves = {}
    for direction in ("down", "up"):
        path = folder / f"offset_{name}_{direction}.txt"
        print(f"reading {path}")
        source, vectors = read_wrdata(path, ["vid", "outd"])
        halves[direction] = (source, vectors["vid"], vectors["outd"])
    down, up = halves["down"], halves["up"]
    if down[0][0] != 0 or up[0][0] != 0 or not (down[0][-1] < 0 < up[0][-1]):
        raise ValueError(f"the {name} halves do not both start at zero and run outward")
    vid = np.concatenate([down[1][::-1], up[1][1:]])
    outd = np.concatenate([down[2][::-1], up[2][1:]])
    return input_offset(vid, outd)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name in ("hg", "lg"):
        print(f"offset_{name}_mv = {1e3 * range_offset(folder, name):.4f}")


if __name__ == "__main__":
    main()
