"""Figures printed as name = number for sign-off."""

import math
import numbers
import re

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*\Z")


def format_figure(name, value):
    if not _NAME.match(name):
        raise ValueError(f"bad figure name {name!r}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: {value!r} is not a number")

    # counts print whole, so a cycle count of 140 reads as 140
    if isinstance(value, numbers.Integral):
        return f"{name} = {int(value)}"
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: refusing to print {value}")
    return f"{name} = {value:.6g}"


def print_figure(name, value):
    print(format_figure(name, value), flush=True)
