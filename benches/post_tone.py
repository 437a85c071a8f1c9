"""Tone bench: SFDR and harmonics of the per-period output averages, and the supply power."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import make_decks  # noqa: E402
from benches import stimulus  # noqa: E402
from measure.figures import print_figure  # noqa: E402
from measure.readers import read_wrdata  # noqa: E402
from measure.spectrum import harmonic_dbc, ideal_through_output, period_average, sfdr_dbc  # noqa: E402

PERIOD = make_decks.PERIOD

# each tone deck's record: its codes and the cycles they hold
RECORDS = {
    "tone": (make_decks.TONE_CODES, make_decks.TONE_CYCLES),
    "tone_slow": (make_decks.SLOW_TONE_CODES, make_decks.SLOW_TONE_CYCLES),
}


def tone_record(name):
    """The codes and cycles of a tone deck's record; an unknown name stops the run."""
    if name not in RECORDS:
        raise SystemExit(f"no tone record {name!r}; the records are {', '.join(RECORDS)}")
    return RECORDS[name]


def tone_samples(time, out, start, count):
    """Average of each sample over its whole hold, falling edge to falling edge."""
    return period_average(time, out, start, PERIOD, count)


def supply_power_mw(time, current_a, current_d, vdd, vddd, start, length):
    """Average power drawn from VA and VD over the record, in mW.

    ngspice gives a source's branch current flowing into its plus node, so a supply that
    delivers power shows a negative current.
    """
    drawn = -(vdd * np.asarray(current_a, dtype=float) + vddd * np.asarray(current_d, dtype=float))
    power = period_average(time, drawn, start, length, 1)[0]
    if not power > 0:
        raise ValueError(f"the supplies take {power:g} W instead of delivering it; check the sign of I(VA) and I(VD)")
    return 1e3 * power



def main(name="tone"):
    codes, cycles = tone_record(name)
    folder = Path(stimulus.setting("SIGNOFF_DIR"))
    vdd = float(stimulus.setting("SIGNOFF_VDD"))
    vddd = float(stimulus.setting("SIGNOFF_VDDD"))
    record = read_wrdata(folder / f"{name}.txt", ["out", "current_a", "current_d"])

    start = make_decks.tone_record_start()
    count = len(codes)
    samples = tone_samples(record["time"], record["out"], start, count)
    idle = np.zeros_like(record["current_a"])
    power_vdda = supply_power_mw(record["time"], record["current_a"], idle, vdd, vddd, start, count * PERIOD)
    power_vddd = supply_power_mw(record["time"], idle, record["current_d"], vdd, vddd, start, count * PERIOD)

    print_figure("sfdr_dbc", sfdr_dbc(samples, cycles))
    print_figure("hd2_dbc", harmonic_dbc(samples, cycles, 2))
    print_figure("hd3_dbc", harmonic_dbc(samples, cycles, 3))
    print_figure("power_mw", power_vdda + power_vddd)
    print_figure("power_vdda_mw", power_vdda)
    print_figure("power_vddd_mw", power_vddd)

    # The codes quantise to a spur of their own, so the circuit cannot read better than
    # the ideal record; this is that limit, taken through the record's own switching delay and
    # output pole and printed beside the circuit's figure.
    ideal = ideal_through_output(samples, codes)
    print_figure("sfdr_ideal_dbc", sfdr_dbc(ideal, cycles))


if __name__ == "__main__":
    main(*sys.argv[1:2])
