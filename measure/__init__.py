"""Measurements that turn Nuncal bench output into sign-off figures."""

from measure import figures, linearity, readers, settling, spectrum, units

__all__ = ["figures", "linearity", "readers", "settling", "spectrum", "units"]
