"""Replica step bench: overshoot and settling of VBM and VBL after the IREF step."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import stimulus  # noqa: E402
from measure.figures import print_figure  # noqa: E402
from measure.readers import read_wrdata  # noqa: E402
from measure.step_response import step_response  # noqa: E402

# IREF edge in benches/replica_step.spice
STEP_AT = 200e-9
WINDOW = 100e-9
TOLERANCE = 0.02
# A 2% IREF step moves each line by a few mV; one that moves under 0.5 mV did not follow it
MIN_STEP = 0.5e-3
LINES = ("vbm", "vbl")


def figures(record):
    responses = {line: step_response(record["time"], record[line], STEP_AT, WINDOW, TOLERANCE, MIN_STEP)
                 for line in LINES}
    result = {}
    for line in LINES:
        result[f"{line}_overshoot_pct"] = responses[line].overshoot_pct
        result[f"{line}_settle_ns"] = responses[line].settle * 1e9
    result["replica_overshoot_pct"] = max(responses[line].overshoot_pct for line in LINES)
    return result


def main():
    record = read_wrdata(Path(stimulus.setting("SIGNOFF_DIR")) / "replica_step.txt", list(LINES))
    for name, value in figures(record).items():
        print_figure(name, value)


if __name__ == "__main__":
    main()
