"""Unit ratios from the currents that benches/units.spice printed."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import print_figure  # noqa: E402
from measure.readers import read_figures  # noqa: E402
from measure.units import unit_ratios  # noqa: E402

NAMES = ("msb_current", "bit_current", "dummy_current")


def figures(log_text):
    currents = read_figures(log_text, required=NAMES, repeated=NAMES)
    return unit_ratios(currents["msb_current"], currents["bit_current"], currents["dummy_current"])


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    ratios = figures(log.read_text())

    # A row's statistic takes one value a sample, so each seed reports the next MSB unit in
    # turn, and bit 0's cell or the dummy in turn; the 30 seeds cover every MSB unit twice
    # and each single LSB cell 15 times. A run without mismatch has no seed and reports the
    # first of each.
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    print_figure("msb_rel", ratios.msb_rel[(seed - 1) % len(ratios.msb_rel)])
    print_figure("lsb_rel", ratios.lsb_rel[(seed - 1) % len(ratios.lsb_rel)])
    print_figure("bias_ratio", ratios.bias_ratio)


if __name__ == "__main__":
    main()
