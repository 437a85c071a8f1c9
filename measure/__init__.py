"""Measurements that turn Nuncal bench output into sign-off figures."""

from measure import figures, latch_timing, linearity, readers, settling, spectrum, units

__all__ = ["figures", "latch_timing", "linearity", "readers", "settling", "spectrum", "units"]
