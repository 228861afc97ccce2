# Figures of the offset bench

import os
import pathlib

from komra.offset import input_offset
from komra.sparam import read_wrdata


def range_offset(path):
    """Return the input-referred offset in volts of one range's sweep."""
    _, vectors = read_wrdata(path, ["vid", "outd"])
    return input_offset(vectors["vid"], vectors["outd"])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name in ("hg", "lg"):
        path = folder / f"offset_{name}.txt"
        print(f"reading {path}")
        print(f"offset_{name}_mv = {1e3 * range_offset(path):.4f}")


if __name__ == "__main__":
    main()
