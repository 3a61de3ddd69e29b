import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_columns(path, names):
    """wrdata writes an (x, y) pair for every vector; keep the x of the first and each y.

    Every line must hold exactly 2 * len(names) numbers, all finite, with x never decreasing.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    rows = []
    width = 2 * len(names)
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise WaveformError(f"{path}:{number}: expected {width} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveformError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows")
    table = np.array(rows)
    # Steps far below the printed precision write one time twice. The later row of such a pair is kept,
    # and a time that goes back is still an error.
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise WaveformError(f"{path}: the first column does not increase")
    table = table[np.concatenate((steps > 0, [True]))]
    if len(table) < 2:
        raise WaveformError(f"{path}: fewer than two distinct times")
    x = table[:, 0]
    for index in range(1, len(names)):
        if not np.allclose(table[:, 2 * index], x, rtol=0, atol=1e-15 + 1e-12 * np.abs(x).max()):
            raise WaveformError(f"{path}: column {2 * index + 1} does not share the first x column")
    columns = {names[index]: table[:, 2 * index + 1] for index in range(len(names))}
    return x, columns
