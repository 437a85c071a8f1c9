from pathlib import Path

import numpy as np
import pytest

from benches import make_decks, post_function
from measure.linearity import endpoint_error

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "decks"
LSB = 0.391e-3
DELAY = 0.3e-9          # falling CLK edge to the switches
RAMP = 0.2e-9


def staircase(codes, start, pipeline=2, delay=DELAY, error=None):
    """Ideal output of codes applied every period from start, as corner points of a line."""
    period = make_decks.PERIOD
    levels = [LSB * code for code in codes]
    if error:
        index, lsb = error
        levels[index] += lsb * LSB
    time, out, level = [0.0], [0.0], 0.0
    for index, new in enumerate(levels):
        edge = start + (index + pipeline) * period + delay
        time += [edge, edge + RAMP]
        out += [level, new]
        level = new
    time.append(start + (len(codes) + 4) * period)
    out.append(level)
    return np.array(time), np.array(out)


def error_lsb(time, out):
    return endpoint_error(post_function.CODES, post_function.settled_samples(time, out))


def test_ideal_sine_has_no_error():
    time, out = staircase(post_function.CODES, make_decks.FUNCTION_START)
    samples = post_function.settled_samples(time, out)
    assert samples == pytest.approx([LSB * code for code in post_function.CODES], abs=1e-12)
    assert error_lsb(time, out) == pytest.approx(0.0, abs=1e-6)


def test_one_sample_off_by_half_an_lsb():
    time, out = staircase(post_function.CODES, make_decks.FUNCTION_START, error=(10, 0.5))
    assert error_lsb(time, out) == pytest.approx(0.5, rel=1e-6)


def test_wrong_pipeline_depth_is_caught():
    # one register more or less moves every window onto the neighbouring code
    for pipeline in (1, 3):
        time, out = staircase(post_function.CODES, make_decks.FUNCTION_START, pipeline=pipeline)
        assert error_lsb(time, out) > 20


def test_swapped_outputs_are_refused():
    time, out = staircase(post_function.CODES, make_decks.FUNCTION_START)
    with pytest.raises(ValueError):
        error_lsb(time, -out)


def test_deck_is_generated_and_covers_the_last_hold():
    deck = make_decks.function_deck()
    assert (ROOT / "benches" / "function.spice").read_text() == deck
    assert deck.splitlines()[1] == make_decks.NOTICE
    assert "wrdata function.txt v(outn)-v(outp)" in deck
    stop = float(deck.split("tran 1n ")[1].split()[0])
    assert stop > make_decks.hold_end(make_decks.FUNCTION_START, len(post_function.CODES) - 1)


def test_data_moves_midway_between_rising_edges():
    period = make_decks.PERIOD
    for time in [make_decks.RESET_END] + [make_decks.FUNCTION_START + n * period for n in range(64)]:
        assert abs((time - make_decks.CLOCK_DELAY) % period - period / 2) < 1e-15


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post_function.main()
    return capsys.readouterr().out


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    time, out = staircase(post_function.CODES, make_decks.FUNCTION_START, error=(20, -0.25))
    np.savetxt(tmp_path / "function.txt", np.column_stack([time, out]))
    printed = run_main(monkeypatch, capsys, tmp_path)
    assert printed.startswith("error_lsb = ")
    assert float(printed.split("=")[1]) == pytest.approx(0.25, rel=1e-5)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(FileNotFoundError):
        run_main(monkeypatch, capsys, tmp_path)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "function.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path)


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post_function.main()


def test_iref_decks_differ_from_the_function_deck_in_iref_alone():
    nominal = make_decks.function_deck().splitlines()
    for end, iref in make_decks.IREF_ENDS.items():
        deck = make_decks.function_iref_deck(iref).splitlines()
        changed = [(a, b) for a, b in zip(nominal, deck) if a != b]
        assert len(deck) == len(nominal)
        assert changed[1] == (f"IREFS VDDA IREF {make_decks.IREF_NOMINAL}", f"IREFS VDDA IREF {iref}")
        assert len(changed) == 2 and changed[0][1].endswith(f"IREF {iref}A")
    assert make_decks.IREF_ENDS == {"low": "56.25u", "high": "68.75u"}


def test_iref_deck_fails_without_the_nominal_source(monkeypatch):
    monkeypatch.setattr(make_decks, "IREF_NOMINAL", "60u")
    with pytest.raises(ValueError):
        make_decks.function_iref_deck("68.75u")
