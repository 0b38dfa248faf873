from pathlib import Path

import numpy as np


def read_wrdata(path, single_scale, names=None):
    """Read an ngspice wrdata file and return (time, {name: values}).

    single_scale must match the file: True for `set wr_singlescale` (time,
    then one column a vector), False for the default (a time column before
    every vector). With names=None the file must start with the header that
    `set wr_vecnames` writes, and the vectors take its names. Otherwise the
    file has no header and names gives the vectors in column order. Lines
    starting with # are allowed only at the top, for generated test files.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    while lines and lines[0][1][0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise ValueError(f"{path}: empty file")

    # HEADER
    if names is None:
        number, header = lines.pop(0)
        names = _names_from_header(path, number, header, single_scale)
        if not lines:
            raise ValueError(f"{path}: header but no data")
    names = list(names)
    if not names:
        raise ValueError(f"{path}: no vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in {names}")
    columns = 1 + len(names) if single_scale else 2 * len(names)

    # NUMBERS
    rows = []
    for number, fields in lines:
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    # SCALE AND VECTORS
    if single_scale:
        time = data[:, 0]
        values = data[:, 1:]
    else:
        scales = data[:, 0::2]
        time = scales[:, 0]
        if np.any(scales != time[:, None]):
            raise ValueError(f"{path}: the time columns differ")
        values = data[:, 1::2]
    if np.any(np.diff(time) <= 0):
        step = int(np.argmax(np.diff(time) <= 0))
        raise ValueError(f"{path}: time does not increase after {time[step]:g} s")
    return time, {name: values[:, k].copy() for k, name in enumerate(names)}


def _names_from_header(path, number, header, single_scale):
    try:
        [float(field) for field in header]
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}:{number}: expected a wr_vecnames header, found numbers")

    if single_scale:
        if header[0] in header[1:]:
            raise ValueError(f"{path}:{number}: scale {header[0]!r} repeats in a single-scale header")
        return header[1:]
    if len(header) % 2:
        raise ValueError(f"{path}:{number}: odd number of header fields")
    scales = header[0::2]
    if any(scale != scales[0] for scale in scales):
        raise ValueError(f"{path}:{number}: header scale names differ: {scales}")
    return header[1::2]


def value_at(t, y, instants):
    """Linear interpolation of y(t) at instants, which must lie within t."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("t and y must be 1-D, of equal length and at least 2 points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    if not np.all(np.isfinite(instants)):
        raise ValueError("instants must be finite")
    if instants.size and (np.min(instants) < t[0] or np.max(instants) > t[-1]):
        raise ValueError(f"instant outside the data ({t[0]:g} to {t[-1]:g} s)")
    return np.interp(instants, t, y)
