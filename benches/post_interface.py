"""Interface bench: CLK pin to CKD, and the driver latches' setup and hold at the kit buffer inputs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import stimulus  # noqa: E402
from measure.figures import print_figure  # noqa: E402
from measure.latch_timing import (  # noqa: E402
    boundary, crossing_shift, crossings, edge_delays, first_crossing, glitch, worst_cell)
from measure.readers import read_wrdata  # noqa: E402
from measure.settling import worst  # noqa: E402

# the row's cells by class: MSB units 1 to 15, LSB bits 0 to 5, calibration DAC bits 0 to 6
CLASSES = {
    "m": ("msb", [f"m{unit}" for unit in range(1, 16)]),
    "l": ("lsb", [f"l{bit}" for bit in range(6)]),
    "c": ("cal", [f"c{bit}" for bit in range(7)]),
}
POLARITIES = (0, 1)
TRIALS = 8
SHIFT_LIMIT = 10e-12
GLITCH_FRACTION = 0.1
# the deck's searches end 3.9 ps wide
RESOLUTION = 5e-12


def names():
    """The vectors that the deck writes, in its order."""
    return (["v(clk)", "ckd"] + [f"v(q{klass})" for klass in CLASSES]
            + [f"{gate}_{cell}" for _, cells in CLASSES.values() for cell in cells for gate in ("gp", "gn")])


def record_path(folder, polarity, trial):
    return Path(folder) / f"interface_{polarity}_{trial}.txt"


def read_trials(folder):
    return {polarity: [read_wrdata(record_path(folder, polarity, trial), names(), single_scale=True)
                       for trial in range(TRIALS)]
            for polarity in POLARITIES}


def clock_edges(record, vddd):
    """The pin's two rising crossings and the falling one between them."""
    rises = crossings(record["time"], record["v(clk)"], vddd / 2, "rise")
    falls = crossings(record["time"], record["v(clk)"], vddd / 2, "fall")
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise ValueError(f"CLK rises at {rises} and falls at {falls}, where the deck makes rise, fall, rise")
    return rises, falls[0]


def clock_delays(record, vddd):
    """Worst CLK to CKD delay of the rising edges, and that of the falling edge."""
    clock_edges(record, vddd)
    time, clock, ckd = record["time"], record["v(clk)"], record["ckd"]
    rise = worst(edge_delays(time, clock, ckd, vddd / 2, "rise"))
    fall = worst(edge_delays(time, clock, ckd, vddd / 2, "fall"))
    return rise, fall


def data_edges(record, vddd, klass):
    """The class's data lead on the falling edge, its lag on the second rising edge, and its direction."""
    time = record["time"]
    half = vddd / 2
    rises, fall = clock_edges(record, vddd)
    data = record[f"v(q{klass})"]
    edges = sorted([(x, "rise") for x in crossings(time, data, half, "rise")]
                   + [(x, "fall") for x in crossings(time, data, half, "fall")])
    if len(edges) != 2 or edges[0][1] == edges[1][1]:
        raise ValueError(f"class {klass}: the data crosses {half:g} V at {edges}, "
                         "where the deck moves it there and back")
    (forth, direction), (back, _) = edges
    return fall - forth, back - rises[1], direction


def cell_result(record, vddd, cell, lag, direction):
    """Gate crossings and glitch of one cell in one trial, whose class's data lags the second
    rising edge by lag and moves first in direction (from data_edges).

    The data moves twice: ahead of the falling edge, which opens the latch on it, and back after
    the second rising edge, which closes the latch. P's gate follows the data and N's the
    opposite.
    """
    time = record["time"]
    half = vddd / 2
    rises, _ = clock_edges(record, vddd)
    opposite = "fall" if direction == "rise" else "rise"
    gates = (
        first_crossing(time, record[f"gp_{cell}"], half, direction, rises[0], rises[1]),
        first_crossing(time, record[f"gn_{cell}"], half, opposite, rises[0], rises[1]),
    )

    # data that moves back before the rising edge counts from its own edge
    since = rises[1] + min(lag, 0.0)
    moved = max(glitch(time, record[f"gp_{cell}"], since), glitch(time, record[f"gn_{cell}"], since))
    return {"gates": gates, "glitch": moved}


def class_limits(records, vddd, klass):
    """Setup and hold of one class in one search, each with the cell that set it.

    The deck gives every cell of the class the same data edge and passes a trial only if every
    cell passes, so the limit is the worst cell's. That cell is the one furthest past its
    criterion in the failing trial closest to the limit.
    """
    _, cells = CLASSES[klass]
    edges = [data_edges(record, vddd, klass) for record in records]
    results = [{cell: cell_result(record, vddd, cell, lag, direction) for cell in cells}
               for record, (_, lag, direction) in zip(records, edges)]
    early = results[max(range(len(records)), key=lambda trial: edges[trial][0])]
    shifts = [{cell: crossing_shift(early[cell]["gates"], result[cell]["gates"]) for cell in cells}
              for result in results]
    glitches = [{cell: result[cell]["glitch"] for cell in cells} for result in results]

    setup = boundary([(lead, max(shift.values()) <= SHIFT_LIMIT) for (lead, _, _), shift in zip(edges, shifts)],
                     RESOLUTION)
    hold = boundary([(lag, max(moved.values()) <= GLITCH_FRACTION * vddd)
                     for (_, lag, _), moved in zip(edges, glitches)], RESOLUTION)
    setup_cell = worst_cell([(lead, shift) for (lead, _, _), shift in zip(edges, shifts)], setup, SHIFT_LIMIT)
    hold_cell = worst_cell([(lag, moved) for (_, lag, _), moved in zip(edges, glitches)], hold,
                           GLITCH_FRACTION * vddd)
    return {"setup": setup, "setup_cell": setup_cell, "hold": hold, "hold_cell": hold_cell}


def cell_number(cell):
    """MSB unit or bit number of a cell name such as m15 or c0."""
    return int(cell[1:])


def figures(trials, vddd):
    """Figures in ns, each the worst over the cells, both data polarities and every trial.

    Each class also names its worst cell, as the MSB unit or bit number.
    """
    records = [record for polarity in POLARITIES for record in trials[polarity]]
    delays = [clock_delays(record, vddd) for record in records]
    result = {
        "ckd_rise_ns": worst(rise for rise, _ in delays) * 1e9,
        "ckd_fall_ns": worst(fall for _, fall in delays) * 1e9,
    }
    limits = {klass: [class_limits(trials[polarity], vddd, klass) for polarity in POLARITIES] for klass in CLASSES}
    result["setup_ns"] = worst(limit["setup"] for klass in CLASSES for limit in limits[klass]) * 1e9
    result["hold_ns"] = worst(limit["hold"] for klass in CLASSES for limit in limits[klass]) * 1e9
    for klass, (name, _) in CLASSES.items():
        for kind in ("setup", "hold"):
            limit = max(limits[klass], key=lambda found: found[kind])
            result[f"{kind}_{name}_ns"] = limit[kind] * 1e9
            result[f"{kind}_{name}_cell"] = cell_number(limit[f"{kind}_cell"])
    return result


def main():
    folder = Path(stimulus.setting("SIGNOFF_DIR"))
    vddd = float(stimulus.setting("SIGNOFF_VDDD"))
    for name, value in figures(read_trials(folder), vddd).items():
        print_figure(name, value)


if __name__ == "__main__":
    main()
