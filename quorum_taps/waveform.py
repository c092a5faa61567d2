"""Reading ngspice wrdata tables and finding threshold crossings."""

import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


_VOLTAGE = re.compile(r"^v\((.+)\)$")
_CURRENT = re.compile(r"^i\((.+)\)$")


def normalise_name(name):
    name = name.strip().lower()
    match = _VOLTAGE.match(name)
    if match:
        return match.group(1).strip()
    match = _CURRENT.match(name)
    if match:
        return match.group(1).strip() + "#branch"
    return name


def read_wrdata(path, vectors=None):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # header
    header = lines[0].split()
    if any(_is_number(field) for field in header):
        raise WaveformError(f"{path}: first line is not a header of vector names")
    names = [normalise_name(field) for field in header]
    names[0] = "time"

    # rows
    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")
    try:
        table = np.loadtxt(rows, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(names):
        raise WaveformError(f"{path}: {_describe_bad_row(rows, len(names))}")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: table holds nan or inf")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time scale goes backwards")

    # a vector written twice (v(a) and a) must agree
    data = {}
    for column, name in enumerate(names):
        if name in data and not np.array_equal(data[name], table[:, column]):
            raise WaveformError(f"{path}: two different columns are both named {name}")
        data[name] = table[:, column]
    if vectors is not None:
        missing = [name for name in vectors if normalise_name(name) not in data]
        if missing:
            raise WaveformError(f"{path}: missing vectors {', '.join(missing)}")
    return data


def _describe_bad_row(rows, width):
    for index, text in enumerate(rows):
        fields = text.split()
        if len(fields) != width:
            return f"row {index + 2} has {len(fields)} values, header has {width}"
        if not all(map(_is_number, fields)):
            return f"row {index + 2} is not numeric"
    return "rows cannot be read as numbers"


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError("time and value must be 1-D arrays of the same length")
    if t.size < 2:
        raise WaveformError("a trace needs at least two points")
    return t, v


def _signs(s):
    # A sample exactly on the level keeps the side it came from, so rise and fall alternate.
    sign = np.sign(s)
    index = np.where(sign != 0, np.arange(sign.size), 0)
    np.maximum.accumulate(index, out=index)
    filled = sign[index]
    nonzero = np.flatnonzero(sign)
    if nonzero.size:
        filled[: nonzero[0]] = sign[nonzero[0]]
    return filled


def crossings(t, v, level, edge):
    t, v = _check_trace(t, v)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    s = v - level
    sign = _signs(s)

    rise = (sign[:-1] < 0) & (sign[1:] > 0)
    fall = (sign[:-1] > 0) & (sign[1:] < 0)
    if edge == "rise":
        index = np.flatnonzero(rise)
    elif edge == "fall":
        index = np.flatnonzero(fall)
    else:
        index = np.flatnonzero(rise | fall)

    fraction = s[index] / (s[index] - s[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def differential_crossings(t, vp, vn, edge):
    return crossings(t, np.asarray(vp) - np.asarray(vn), 0.0, edge)


def high_intervals(t, v, level):
    """(start, stop) pairs where v is above level, closed by the record's ends."""
    t, v = _check_trace(t, v)
    starts = list(crossings(t, v, level, "rise"))
    stops = list(crossings(t, v, level, "fall"))
    if _signs(v - level)[0] > 0:
        starts.insert(0, t[0])
    if len(stops) < len(starts):
        stops.append(t[-1])
    return np.column_stack([starts, stops]) if starts else np.empty((0, 2))
