"""Model bench: parameters from transistor runs at this corner and seed, the model's own trim
with comparator noise through the logic, every code, and a long tone."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model_params, stimulus  # noqa: E402
from benches.linearity import parse_trace, saturated_count  # noqa: E402
from benches.model_run import run_model, write_codes  # noqa: E402
from measure.figures import print_figure  # noqa: E402
from measure.linearity import endpoint_inl_dnl, write_table  # noqa: E402
from measure.model_records import sweep_levels, tone_samples  # noqa: E402
from measure.spectrum import harmonic_dbc, sfdr_dbc  # noqa: E402

CODES = list(range(1024))
TONE_COUNT = 4096
TONE_CYCLES = 403               # 24.597 MHz at 250 MS/s, prime against the record
TONE_DBFS = -1.0

# The SFDR rows are judged with slow-corner parameters alone. Only the spectrum needs the
# transition charges, whose transistor step is most of a run, so the other corners run the
# model without them and print no spectrum.
SPECTRUM_CORNERS = ("slow",)


def main():
    workdir = Path(stimulus.setting("SIGNOFF_DIR"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    spectrum = stimulus.setting("SIGNOFF_CORNER") in SPECTRUM_CORNERS
    params = workdir / "model.params"
    model_params.measure_parameters(workdir, params, charges=spectrum)

    write_codes(workdir / "codes.txt", CODES)
    tone = stimulus.sine_codes(TONE_COUNT, TONE_CYCLES, TONE_DBFS)
    if spectrum:
        write_codes(workdir / "tone.txt", tone)

    untrimmed, _ = run_model(workdir, "untrimmed", [f"+params+{params}", "+sweep+codes.txt"])
    records, output = run_model(workdir, "trimmed", [f"+params+{params}", f"+noise+{seed}", "+trim",
                                                     "+sweep+codes.txt"] + ["+tone+tone.txt"] * spectrum)
    searches, words, carry_x30, (cycles, fault) = parse_trace(output)

    before = endpoint_inl_dnl(CODES, sweep_levels(untrimmed, CODES))
    after = endpoint_inl_dnl(CODES, sweep_levels(records, CODES))
    write_table(workdir / "untrimmed.csv", before)
    write_table(workdir / "trimmed.csv", after)

    print_figure("inl_lsb", after.inl_lsb)
    print_figure("dnl_lsb", after.dnl_lsb)
    if spectrum:
        samples = tone_samples(records, tone)
        (workdir / "tone_samples.txt").write_text("".join(f"{sample:.9e}\n" for sample in samples))
        print_figure("sfdr_dbc", sfdr_dbc(samples, TONE_CYCLES))
        print_figure("hd2_dbc", harmonic_dbc(samples, TONE_CYCLES, 2))
        print_figure("hd3_dbc", harmonic_dbc(samples, TONE_CYCLES, 3))
    print_figure("inl_untrimmed_lsb", before.inl_lsb)
    print_figure("dnl_untrimmed_lsb", before.dnl_lsb)
    print_figure("trim_cycles", cycles)
    print_figure("trim_fault", fault)
    print_figure("saturated_words", saturated_count(searches, words))
    print_figure("carry_step_lsb", 0.25 * carry_x30 / 30)


if __name__ == "__main__":
    main()
