# Figures of the cmloop bench

import os
import pathlib

import numpy as np

from komra.loop import double_injection, loop_figures
from komra.wrdata import read_wrdata


def range_loop(folder, name, loop="cmloop"):
    """Return frequency and loop gain of one loop and range from its two injection runs."""
    frequency, voltage = read_wrdata(folder / f"{loop}_{name}_voltage.txt", ["returned", "forward"])
    current_frequency, current = read_wrdata(folder / f"{loop}_{name}_current.txt", ["returned", "forward"])
    if not np.array_equal(frequency, current_frequency):
        raise ValueError(f"the {name} runs were made at different frequencies")
    tv = -voltage["returned"] / voltage["forward"]
    ti = -current["returned"] / current["forward"]
    return frequency, double_injection(tv, ti)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name in ("hg", "lg"):
        print(f"reading the {name} injection runs in {folder}")
        figures = loop_figures(*range_loop(folder, name))
        print(f"loop_gain_db = {figures['loop_gain_db']:.3f}")
        print(f"pm_deg = {figures['pm_deg']:.3f}")
        supply = loop_figures(*range_loop(folder, name, "supply"))
        print(f"supply_loop_gain_db = {supply['loop_gain_db']:.3f}")
        print(f"supply_pm_deg = {supply['pm_deg']:.3f}")


if __name__ == "__main__":
    main()
