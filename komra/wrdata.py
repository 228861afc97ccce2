# ngspice wrdata reader

import numpy as np


def read_wrdata(path, names):
    """Return the scale column and each named vector of an ngspice wrdata file."""
    # The file must be written after "set wr_singlescale" and "set wr_vecnames". ngspice then
    # writes one header line, the scale once, and per vector one column if it is real or two
    # (real, imaginary) under a repeated name if it is complex.
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no header or no data")
    header, rows = lines[0], lines[1:]
    if len(set(name.lower() for name in names)) != len(names):
        raise ValueError(f"{path}: repeated vector name")

    # Map each name to its columns
    columns = {}
    position = 1
    for name in names:
        if position >= len(header) or header[position].lower() != name.lower():
            raise ValueError(f"{path}: expected {name} in column {position + 1}, header {header}")
        width = 2 if position + 1 < len(header) and header[position + 1].lower() == name.lower() else 1
        columns[name] = (position, width)
        position += width
    if position != len(header):
        raise ValueError(f"{path}: header {header} has vectors not asked for")

    # Convert the rows
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: line {number} has {len(row)} columns, not {len(header)}")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric field ({error})") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")

    vectors = {}
    for name, (first, width) in columns.items():
        vectors[name] = table[:, first] if width == 1 else table[:, first] + 1j * table[:, first + 1]
    return table[:, 0], vectors
