import math
from pathlib import Path

import numpy as np
import pytest

from benches import make_decks, post_startup

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "decks"
VBL = 0.62
VBM = 0.58


def line(time, final, tau):
    """A bias line at 0 V until IREF is at full value, then rising with one time constant."""
    since = np.maximum(time - make_decks.IREF_FULL, 0.0)
    return final * (1 - np.exp(-since / tau))


def grid(step=1e-9):
    return np.arange(0.0, make_decks.STARTUP_STOP + step / 2, step)


def test_deck_is_generated_with_ramped_supplies_and_late_iref():
    deck = make_decks.startup_deck()
    assert (ROOT / "benches" / "startup.spice").read_text() == deck
    assert "VA VDDA 0 PWL(0 0 2.000000e-06 {vdd})" in deck
    assert "VD VDDD 0 PWL(0 0 2.000000e-06 {vddd})" in deck
    assert "IREFS VDDA IREF PWL(0 0 3.000000e-06 0 3.100000e-06 62.5u)" in deck
    assert "wrdata startup.txt v(xdut.xcore.vbl) v(xdut.xcore.vbm)" in deck


def test_reset_and_trim_move_midway_between_rising_edges():
    period = make_decks.STARTUP_PERIOD
    first_rising = make_decks.CLOCK_START + period / 2
    for time in (make_decks.STARTUP_RESET_END, make_decks.TRIM_AT):
        assert abs((time - first_rising) % period - period / 2) < 1e-12


def test_single_pole_settles_in_tau_ln_1000():
    time = grid()
    assert post_startup.settle_us(time, line(time, VBL, 100e-9)) == pytest.approx(0.1 * math.log(1000), rel=0.01)


def test_slow_line_is_judged_against_its_end_value():
    time = grid()
    tau = 5e-6
    length = make_decks.STARTUP_STOP - make_decks.IREF_FULL
    end = 1 - math.exp(-length / tau)
    # 1 - exp(-x / tau) = (1 - 1e-3) end
    expected = -tau * math.log(1 - (1 - 1e-3) * end)
    assert post_startup.settle_us(time, line(time, VBL, tau)) == pytest.approx(1e6 * expected, rel=0.001)


def test_kick_after_trim_is_left_out():
    time = grid()
    bias = line(time, VBL, 100e-9)
    bias[np.abs(time - (make_decks.TRIM_AT + 0.25e-6)) < 3e-9] *= 1.002
    assert post_startup.settle_us(time, bias) == pytest.approx(0.1 * math.log(1000), rel=0.01)


def test_line_still_moving_at_trim_is_judged_over_the_run():
    time = grid()
    bias = line(time, VBL, 100e-9) * (1 - 0.01 * np.exp(-np.maximum(time - make_decks.TRIM_AT, 0) / 100e-9))
    # 1% low until TRIM, then recovering with tau = 100 ns
    expected = make_decks.TRIM_AT - make_decks.IREF_FULL + 100e-9 * math.log(10)
    assert post_startup.settle_us(time, bias) == pytest.approx(1e6 * expected, rel=0.001)


def test_bias_error_at_trim():
    time = grid()
    tau = 5e-6
    expected = 100 * (1 - (1 - math.exp(-(make_decks.TRIM_AT - make_decks.IREF_FULL) / tau))
                      / (1 - math.exp(-(make_decks.STARTUP_STOP - make_decks.IREF_FULL) / tau)))
    assert post_startup.bias_error_pct(time, line(time, VBL, tau)) == pytest.approx(expected, rel=1e-4)


def test_line_settled_before_iref_is_refused():
    time = grid(10e-9)
    with pytest.raises(ValueError):
        post_startup.settle_us(time, np.full_like(time, VBL))


def test_dead_line_is_refused():
    time = grid(10e-9)
    with pytest.raises(ValueError):
        post_startup.settle_us(time, np.zeros_like(time))


def test_record_that_stops_before_trim_is_refused():
    time = np.arange(0.0, make_decks.TRIM_AT - 1e-6, 10e-9)
    with pytest.raises(ValueError):
        post_startup.bias_error_pct(time, line(time, VBL, 100e-9))


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post_startup.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("taus", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_the_slower_line_is_the_figure(taus, tmp_path, monkeypatch, capsys):
    time = grid()
    vbl, vbm = line(time, VBL, taus[0]), line(time, VBM, taus[1])
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, vbl, time, vbm]))
    printed = run_main(monkeypatch, capsys, tmp_path)
    assert float(printed["settle_us"]) == pytest.approx(0.3 * math.log(1000), rel=0.01)
    assert float(printed["bias_error_pct"]) == pytest.approx(0.0, abs=1e-6)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(FileNotFoundError):
        run_main(monkeypatch, capsys, tmp_path)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "startup.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path)
