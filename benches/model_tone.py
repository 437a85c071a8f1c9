"""Model tone: the model with parameters from this corner and seed on a tone bench's own record."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model_params, stimulus  # noqa: E402
from benches.post_tone import tone_record  # noqa: E402
from benches.model_run import run_model, write_codes  # noqa: E402
from measure.figures import print_figure  # noqa: E402
from measure.model_records import tone_samples  # noqa: E402
from measure.spectrum import harmonic_dbc, sfdr_dbc  # noqa: E402


def main(name="tone"):
    codes, cycles = tone_record(name)
    workdir = Path(stimulus.setting("SIGNOFF_DIR"))
    params = workdir / "model.params"
    model_params.measure_parameters(workdir, params)

    write_codes(workdir / "tone.txt", codes)
    records, _ = run_model(workdir, "tone", [f"+params+{params}", "+tone+tone.txt"])
    samples = tone_samples(records, codes)

    print_figure("sfdr_dbc", sfdr_dbc(samples, cycles))
    print_figure("hd2_dbc", harmonic_dbc(samples, cycles, 2))
    print_figure("hd3_dbc", harmonic_dbc(samples, cycles, 3))


if __name__ == "__main__":
    main(*sys.argv[1:2])
