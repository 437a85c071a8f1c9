"""Settling bench: full-scale steps to within 0.5 LSB, the glitch impulse before each, and the clock kick."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import make_decks  # noqa: E402
from benches import stimulus  # noqa: E402
from measure.figures import print_figure  # noqa: E402
from measure.latch_timing import crossings  # noqa: E402
from measure.readers import read_wrdata  # noqa: E402
from measure.settling import glitch_impulse, hold_excursion, settling_time, worst  # noqa: E402
from measure.spectrum import period_average  # noqa: E402

PERIOD = make_decks.PERIOD
WINDOW = make_decks.SETTLING_WINDOW
TOLERANCE_LSB = 0.5


def edge_near(edges, nominal):
    """The falling edge within a quarter period of its nominal time."""
    near = [edge for edge in edges if abs(edge - nominal) < PERIOD / 4]
    if len(near) != 1:
        raise ValueError(f"{len(near)} falling CLK edges near {nominal * 1e9:.3f} ns, where one is expected")
    return near[0]


def steps(time, out, clock, vddd):
    """Start, end and final level of each step, and the LSB that the two finals give."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    edges = crossings(time, clock, vddd / 2, "fall")
    nominal_steps, nominal_last = make_decks.settling_edges()
    starts = [edge_near(edges, nominal) for nominal in nominal_steps]
    ends = starts[1:] + [edge_near(edges, nominal_last)]

    # each step settles to the mean over the last WINDOW before the next one
    finals = [period_average(time, out, end - WINDOW, WINDOW, 1)[0] for end in ends]
    codes = make_decks.SETTLING_CODES[1:]
    if (finals[0] - finals[1]) * (codes[0] - codes[1]) <= 0:
        raise ValueError(f"the output moves against the code: {finals[0]:g} V at code {codes[0]}, "
                         f"{finals[1]:g} V at code {codes[1]}")
    lsb = abs(finals[0] - finals[1]) / abs(codes[0] - codes[1])
    return starts, ends, finals, lsb


def step_times(time, out, clock, vddd):
    """Settling time of each step, from the falling edge that passes it, in seconds."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    starts, ends, finals, lsb = steps(time, out, clock, vddd)
    times = []
    for start, end, final in zip(starts, ends, finals):
        first = max(np.searchsorted(time, start, side="right") - 1, 0)
        last = np.searchsorted(time, end, side="right")
        times.append(settling_time(time[first:last], out[first:last], start, final, TOLERANCE_LSB * lsb))
    return times


def glitch_impulses(time, out, clock, vddd):
    """Wrong-way area before the rising and before the falling steps of the output, in V s.

    Each step moves from the mean over the last WINDOW before its falling edge, as the step
    before it settles to, towards its own final level.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    starts, _, finals, _ = steps(time, out, clock, vddd)
    impulses = {"rise": [], "fall": []}
    for start, final in zip(starts, finals):
        before = period_average(time, out, start - WINDOW, WINDOW, 1)[0]
        direction = "rise" if final > before else "fall"
        impulses[direction].append(glitch_impulse(time, out, start, before, final))
    for direction, found in impulses.items():
        if not found:
            raise ValueError(f"the record holds no {direction} step")
    return worst(impulses["rise"]), worst(impulses["fall"])


def clock_kicks(time, out, clock, vddd):
    """Largest excursion of each settled hold from its own mean, in LSB.

    A hold counts as settled from one period after its step, so each window holds two
    rising and two falling CLK edges with the code held.
    """
    starts, ends, _, lsb = steps(time, out, clock, vddd)
    return [hold_excursion(time, out, start + PERIOD, end) / lsb for start, end in zip(starts, ends)]


def main():
    folder = Path(stimulus.setting("SIGNOFF_DIR"))
    vddd = float(stimulus.setting("SIGNOFF_VDDD"))
    record = read_wrdata(folder / "settling.txt", ["out", "clock"])
    times = step_times(record["time"], record["out"], record["clock"], vddd)
    print_figure("time_ns", worst(times) * 1e9)
    print_figure("clock_kick_lsb", worst(clock_kicks(record["time"], record["out"], record["clock"], vddd)))
    rise, fall = glitch_impulses(record["time"], record["out"], record["clock"], vddd)
    print_figure("glitch_rise_pvs", rise * 1e12)
    print_figure("glitch_fall_pvs", fall * 1e12)


if __name__ == "__main__":
    main()
