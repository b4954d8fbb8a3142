# ----------------------------------------------------------------------------
# waves.py    ngspice wrdata reader and interpolation
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # header
    rows = [(number, line.split()) for number, line in enumerate(lines, 1)
            if line.strip()]
    if not rows:
        raise ValueError(f"{path}: file is empty")
    names = rows[0][1]
    if "time" not in names:
        raise ValueError(f"{path}: header has no 'time' column "
                         "(was wr_vecnames set?)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: header repeats a column name")
    if len(rows) < 2:
        raise ValueError(f"{path}: header but no data rows")

    # data rows
    data = np.empty((len(rows) - 1, len(names)))
    for index, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, "
                             f"header has {len(names)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: field is not a "
                             "number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in the data")

    waves = {name: data[:, column].copy() for column, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) <= 0):
        raise ValueError(f"{path}: time column is not increasing")
    return waves


# ----------------------------------------------------------------------------
# interpolation
# ----------------------------------------------------------------------------

def sample_at(time, values, instants):
    """Linear interpolation of values at the given instants."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)

    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a 1-D record of two or more points")
    if values.shape != time.shape:
        raise ValueError("time and values differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite value in the record")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    if not np.all(np.isfinite(instants)):
        raise ValueError("non-finite sampling instant")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise ValueError(f"sampling instant outside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")

    return np.asarray(np.interp(instants, time, values), dtype=float)
