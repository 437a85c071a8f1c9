"""Interface bench: CLK pin to CKD, and the driver latches' setup and hold at the kit buffer inputs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import stimulus  # noqa: E402
from measure.figures import print_figure  # noqa: E402
from measure.latch_timing import (  # noqa: E402
    boundary, crossing_shift, crossings, edge_delays, first_crossing, glitch)
from measure.readers import read_wrdata  # noqa: E402
from measure.settling import worst  # noqa: E402

# tested cells: MSB unit 1, LSB bit 0, calibration DAC bit 0
CELLS = {"m1": "msb", "l0": "lsb", "c0": "cal"}
POLARITIES = (0, 1)
TRIALS = 8
SHIFT_LIMIT = 10e-12
GLITCH_FRACTION = 0.1
# the deck's searches end 3.9 ps wide
RESOLUTION = 5e-12

NAMES = ["v(clk)", "v(ckd)"] + [f"v({node})" for cell in CELLS
                                for node in (f"q{cell}", f"xsw{cell}.gp", f"xsw{cell}.gn")]


def record_path(folder, polarity, trial):
    return Path(folder) / f"interface_{polarity}_{trial}.txt"


def read_trials(folder):
    return {polarity: [read_wrdata(record_path(folder, polarity, trial), NAMES, single_scale=True)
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
    time, clock, ckd = record["time"], record["v(clk)"], record["v(ckd)"]
    rise = worst(edge_delays(time, clock, ckd, vddd / 2, "rise"))
    fall = worst(edge_delays(time, clock, ckd, vddd / 2, "fall"))
    return rise, fall


def trial_result(record, vddd, cell):
    """Data lead on the falling edge, lag on the second rising edge, gate crossings and glitch.

    The data moves twice: ahead of the falling edge, which opens the latch on it, and back after
    the second rising edge, which closes the latch. P's gate follows the data and N's the
    opposite.
    """
    time = record["time"]
    half = vddd / 2
    rises, fall = clock_edges(record, vddd)
    data = record[f"v(q{cell})"]
    edges = sorted([(x, "rise") for x in crossings(time, data, half, "rise")]
                   + [(x, "fall") for x in crossings(time, data, half, "fall")])
    if len(edges) != 2 or edges[0][1] == edges[1][1]:
        raise ValueError(f"{cell}: the data crosses {half:g} V at {edges}, where the deck moves it there and back")
    (forth, direction), (back, _) = edges
    opposite = "fall" if direction == "rise" else "rise"

    gates = (
        first_crossing(time, record[f"v(xsw{cell}.gp)"], half, direction, rises[0], rises[1]),
        first_crossing(time, record[f"v(xsw{cell}.gn)"], half, opposite, rises[0], rises[1]),
    )

    # data that moves before the rising edge counts from its own edge
    since = min(rises[1], back)
    moved = max(glitch(time, record[f"v(xsw{cell}.gp)"], since),
                glitch(time, record[f"v(xsw{cell}.gn)"], since))
    return {"lead": fall - forth, "lag": back - rises[1], "gates": gates, "glitch": moved}


def cell_limits(records, vddd, cell):
    """Setup and hold of one cell in one search, from its trials."""
    results = [trial_result(record, vddd, cell) for record in records]
    early = max(results, key=lambda result: result["lead"])
    setup = boundary([(result["lead"], crossing_shift(early["gates"], result["gates"]) <= SHIFT_LIMIT)
                      for result in results], RESOLUTION)
    hold = boundary([(result["lag"], result["glitch"] <= GLITCH_FRACTION * vddd)
                     for result in results], RESOLUTION)
    return setup, hold


def figures(trials, vddd):
    """Figures in ns, each the worst over the cells, both data polarities and every trial."""
    records = [record for polarity in POLARITIES for record in trials[polarity]]
    delays = [clock_delays(record, vddd) for record in records]
    result = {
        "ckd_rise_ns": worst(rise for rise, _ in delays) * 1e9,
        "ckd_fall_ns": worst(fall for _, fall in delays) * 1e9,
    }
    limits = {cell: [cell_limits(trials[polarity], vddd, cell) for polarity in POLARITIES] for cell in CELLS}
    result["setup_ns"] = worst(setup for cell in CELLS for setup, _ in limits[cell]) * 1e9
    result["hold_ns"] = worst(hold for cell in CELLS for _, hold in limits[cell]) * 1e9
    for cell, name in CELLS.items():
        result[f"setup_{name}_ns"] = worst(setup for setup, _ in limits[cell]) * 1e9
        result[f"hold_{name}_ns"] = worst(hold for _, hold in limits[cell]) * 1e9
    return result


def main():
    folder = Path(stimulus.setting("SIGNOFF_DIR"))
    vddd = float(stimulus.setting("SIGNOFF_VDDD"))
    for name, value in figures(read_trials(folder), vddd).items():
        print_figure(name, value)


if __name__ == "__main__":
    main()
