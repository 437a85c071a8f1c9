"""Function bench: settled samples of the full-scale sine against the end-point line."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import make_decks  # noqa: E402
from benches import stimulus  # noqa: E402
from measure.figures import print_figure  # noqa: E402
from measure.linearity import endpoint_error  # noqa: E402
from measure.readers import read_wrdata  # noqa: E402
from measure.spectrum import period_average  # noqa: E402

CODES = make_decks.FUNCTION_CODES
WINDOW = make_decks.FUNCTION_WINDOW


def settled_samples(time, out, start=make_decks.FUNCTION_START, count=len(CODES)):
    """Average of each sample over the last WINDOW of its hold."""
    samples = []
    for index in range(count):
        end = make_decks.hold_end(start, index)
        samples += period_average(time, out, end - WINDOW, WINDOW, 1)
    return samples



def main():
    record = read_wrdata(Path(stimulus.setting("SIGNOFF_DIR")) / "function.txt", ["out"])
    samples = settled_samples(record["time"], record["out"])
    print_figure("error_lsb", endpoint_error(CODES, samples))


if __name__ == "__main__":
    main()
