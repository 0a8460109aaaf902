import math
import pathlib

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines")

    header = lines[0].split()
    expected = ["time"] + list(names)
    if [column.lower() for column in header] != [name.lower() for name in expected]:
        raise MeasurementError(f"{path}: columns {header}, expected {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value not finite")
        rows.append(values)

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time goes backwards")
    return {name: data[:, index] for index, name in enumerate(expected)}


def crossings(time, values, level, direction):
    """Interpolated times where values cross level; direction is 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    above = values > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = values[index]
    v1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
