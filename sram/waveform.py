"""Reader for ngspice wrdata tables."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names=None):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames set.

    Returns the scale (the first column, time for a transient) and a dict of
    the other columns by name. With names given, only those columns are
    returned and each must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated column name in {header}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 needed")

    table = np.empty((len(rows), len(header)))
    for index, row in enumerate(rows):
        if len(row) != len(header):
            raise WaveformError(
                f"{path}: row {index + 2} has {len(row)} fields, header has {len(header)}")
        try:
            table[index] = [float(field) for field in row]
        except ValueError:
            raise WaveformError(f"{path}: row {index + 2} is not numeric: {' '.join(row)}") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite value in the table")

    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        step = int(np.argmax(np.diff(scale) <= 0))
        raise WaveformError(
            f"{path}: {header[0]} does not increase at row {step + 3} ({scale[step]:g} then {scale[step + 1]:g})")

    columns = {name: table[:, k] for k, name in enumerate(header) if k > 0}
    if names is None:
        return scale, columns

    missing = [name for name in names if name not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(header[1:])})")
    return scale, {name: columns[name] for name in names}
