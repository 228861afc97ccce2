# ngspice raw files and start-up

import os
import pathlib
import re

import numpy as np

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's OSDI models into folder, as signoff does for its own runs."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    for name in OSDI:
        if not (kit / name).is_file():
            raise OSError(f"missing kit model {kit / name}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def read_raw(path):
    """Return the plots of a binary ngspice raw file, each a dict of vectors by lower-case name.

    The file may hold several plots, one a write command or an analysis. Real plots give float
    arrays and complex plots complex arrays, the scale included.
    """
    data = path.read_bytes()
    plots = []
    while data:
        head, found, body = data.partition(b"Binary:\n")
        if not found:
            raise ValueError(f"{path}: no binary section after plot {len(plots)}")
        text = head.decode(errors="replace")
        variables = re.search(r"No\. Variables:\s*(\d+)", text)
        points = re.search(r"No\. Points:\s*(\d+)", text)
        flags = re.search(r"Flags:\s*(\S+)", text)
        if variables is None or points is None or flags is None:
            raise ValueError(f"{path}: plot {len(plots)} has no variable count, point count or flags")
        listing = text.split("Variables:\n", 1)[-1]
        names = [name.lower() for name in re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", listing)]
        count, length = int(variables.group(1)), int(points.group(1))
        if len(names) != count or count == 0:
            raise ValueError(f"{path}: plot {len(plots)} lists {len(names)} of {count} variables")

        # Unpack the point-major table
        complex_plot = flags.group(1).lower() == "complex"
        width = 16 if complex_plot else 8
        size = width * count * length
        if len(body) < size:
            raise ValueError(f"{path}: plot {len(plots)} is cut short")
        table = np.frombuffer(body[:size], dtype=np.float64).reshape(length, count, width // 8)
        values = table[..., 0] + 1j * table[..., 1] if complex_plot else table[..., 0]
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: plot {len(plots)} holds a value that is not finite")
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        data = body[size:]
    if not plots:
        raise ValueError(f"{path}: no plot")
    return plots
