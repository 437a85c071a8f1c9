"""Startup bench: how long the array bias lines take to settle after IREF arrives."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import make_decks  # noqa: E402
from benches import stimulus  # noqa: E402
from measure.figures import print_figure  # noqa: E402
from measure.readers import read_wrdata  # noqa: E402
from measure.settling import settling_time, worst  # noqa: E402

TOLERANCE = 1e-3        # of the value at the end of the run


def settle_us(time, bias):
    """Time from IREF at full value until the line stays within TOLERANCE of its end value.

    The trim kicks VBM by about 0.1% for a few ns each time it switches units, so the band
    is judged up to the TRIM edge. A line still outside the band there is judged over the
    whole run, and its figure then exceeds the IREF to TRIM delay.
    """
    time = np.asarray(time, dtype=float)
    bias = np.asarray(bias, dtype=float)
    final = float(bias[-1])
    if not final > 0:
        raise ValueError(f"bias line ends at {final:g} V")
    tol = TOLERANCE * final

    before = time <= make_decks.TRIM_AT
    if time[before][-1] < make_decks.TRIM_AT - make_decks.STARTUP_PERIOD:
        raise ValueError(f"record from {time[0]:g} to {time[-1]:g} s misses the TRIM edge")
    if abs(bias[before][-1] - final) <= tol:
        time, bias = time[before], bias[before]
    return 1e6 * settling_time(time, bias, make_decks.IREF_FULL, final, tol)


def bias_error_pct(time, bias):
    """How far the line still is from its end value when TRIM rises."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= make_decks.TRIM_AT <= time[-1]:
        raise ValueError(f"record from {time[0]:g} to {time[-1]:g} s misses the TRIM edge")
    at_trim = np.interp(make_decks.TRIM_AT, time, bias)
    return 100 * abs(at_trim / bias[-1] - 1)



def main():
    record = read_wrdata(Path(stimulus.setting("SIGNOFF_DIR")) / "startup.txt", ["vbl", "vbm"])
    time = record["time"]
    print_figure("settle_us", worst([settle_us(time, record[line]) for line in ("vbl", "vbm")]))
    print_figure("bias_error_pct", bias_error_pct(time, record["vbl"]))


if __name__ == "__main__":
    main()
