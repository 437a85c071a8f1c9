"""Readers for ngspice wrdata files and logs."""

import math
import re
from pathlib import Path

import numpy as np


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file into {"time": array, name: array, ...}.

    By default the file is in ngspice's own layout, a time and a value column for
    every vector. With single_scale=True it is the `set wr_singlescale` layout,
    one time column followed by one column a vector. A header line from
    `set wr_vecnames` is accepted when it names exactly these vectors.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(n.lower() for n in names)) != len(names) or "time" in (n.lower() for n in names):
        raise ValueError(f"vector names must be distinct and not 'time': {names}")

    if single_scale:
        header = ["time"] + names
    else:
        header = [c for name in names for c in ("time", name)]
    columns = len(header)

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and [f.lower() for f in fields] == [h.lower() for h in header]:
                continue
            if len(fields) != columns:
                raise ValueError(
                    f"{path}:{number}: {len(fields)} columns where {names} need {columns}"
                )
            try:
                rows.append([float(f) for f in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf in the data")

    result = {"time": data[:, 0]}
    if single_scale:
        for k, name in enumerate(names):
            result[name] = data[:, k + 1]
    else:
        # every vector carries its own time column, which must match the first one
        for k, name in enumerate(names):
            if not np.array_equal(data[:, 2 * k], data[:, 0]):
                raise ValueError(f"{path}: time column of {name} differs from the first")
            result[name] = data[:, 2 * k + 1]
    return result


# name = value, then optionally the key= value pairs that .meas adds (at=, from=, to=, trig=, targ=)
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)(.*)$")
_MEAS_TAIL = re.compile(r"^(\s+[a-z]+=\s*\S+)*\s*$")


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value


def read_figures(text, required=(), repeated=()):
    """Figures from an ngspice log as {name: value}.

    A name in `repeated` may be printed many times and maps to the list of its
    values. Every name in `required` must be present.
    """
    repeated = set(repeated)
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, token, tail = match.groups()
        value = _number(token)

        # ngspice's own memory report ("Stack = 0 bytes.") also reads name = number,
        # so a number followed by anything other than .meas pairs is not a figure
        if value is not None and not _MEAS_TAIL.match(tail):
            continue
        if value is None or not math.isfinite(value):
            raise ValueError(f"line {number}: {name} has no usable number: {line.strip()!r}")

        if name in repeated:
            figures.setdefault(name, []).append(value)
        elif name in figures and figures[name] != value:
            raise ValueError(f"line {number}: {name} = {value:g} after {name} = {figures[name]:g}")
        else:
            figures[name] = value

    missing = [name for name in required if name not in figures]
    if missing:
        raise ValueError(f"figures missing from the log: {', '.join(missing)}")
    return figures
