# Figures of the ac bench

import os
import pathlib

from komra import ac
from komra.wrdata import read_wrdata

GAIN_HZ = 5e9
MATCH_HZ = (1e9, 10e9)


def range_figures(path):
    frequency, vectors = read_wrdata(path, ["outd", "vind", "iind"])
    gain = ac.transducer_gain_db(vectors["outd"])
    s11 = ac.s11_db(vectors["vind"], vectors["iind"])
    return {
        "db": ac.value_at(frequency, gain, GAIN_HZ),
        "ghz": ac.bandwidth(frequency, gain) / 1e9,
        "s11": ac.largest_between(frequency, s11, *MATCH_HZ),
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name in ("hg", "lg"):
        print(f"reading {folder / f'ac_{name}.txt'}")
        figures = range_figures(folder / f"ac_{name}.txt")
        print(f"gain_{name}_db = {figures['db']:.4f}")
        print(f"bw_{name}_ghz = {figures['ghz']:.4f}")
        print(f"s11_{name}_db = {figures['s11']:.4f}")


if __name__ == "__main__":
    main()
