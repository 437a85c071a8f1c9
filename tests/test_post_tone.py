from pathlib import Path

import numpy as np
import pytest

from benches import make_decks, post_tone
from measure.spectrum import sfdr_dbc

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "decks"
PERIOD = make_decks.PERIOD
LSB = 0.391e-3
START = make_decks.tone_record_start()
COUNT = make_decks.TONE_COUNT


def staircase(delay, codes=make_decks.TONE_CODES):
    """Ideal output of the whole schedule, stepping delay after each falling edge."""
    time, out, level = [0.0], [0.0], 0.0
    schedule = make_decks.tone_schedule(codes)
    for index, (_, code) in enumerate(schedule):
        edge = make_decks.pass_edge(make_decks.TONE_START, index) + delay
        time += [edge, edge]
        out += [level, LSB * code]
        level = LSB * code
    time.append(make_decks.hold_end(make_decks.TONE_START, len(schedule)))
    out.append(level)
    return np.array(time), np.array(out)


def test_samples_are_the_codes_when_the_output_moves_at_the_edge():
    time, out = staircase(0.0)
    samples = post_tone.tone_samples(time, out, START, COUNT)
    assert samples == pytest.approx([LSB * code for code in make_decks.TONE_CODES], abs=1e-9)


def test_late_switching_mixes_in_the_previous_code():
    # a quarter period late, every hold averages a quarter of the code before it
    time, out = staircase(PERIOD / 4)
    codes = np.array(make_decks.TONE_CODES, dtype=float)
    expected = LSB * (0.75 * codes + 0.25 * np.roll(codes, 1))
    samples = post_tone.tone_samples(time, out, START, COUNT)
    assert samples == pytest.approx(expected.tolist(), abs=1e-9)


def test_deck_is_generated():
    deck = make_decks.tone_deck()
    assert (ROOT / "benches" / "tone.spice").read_text() == deck
    assert "wrdata tone.txt v(outn)-v(outp) i(va) i(vd)" in deck


def test_warm_up_ends_where_the_record_starts():
    schedule = make_decks.tone_schedule()
    first = [code for _, code in schedule[make_decks.TONE_WARMUP:]]
    assert first == make_decks.TONE_CODES
    assert [code for _, code in schedule[:make_decks.TONE_WARMUP]] == make_decks.TONE_CODES[-make_decks.TONE_WARMUP:]


def constant_supplies(current_a, current_d):
    time = np.linspace(0, make_decks.hold_end(make_decks.TONE_START, COUNT + make_decks.TONE_WARMUP), 2001)
    return time, np.full_like(time, current_a), np.full_like(time, current_d)


def test_power_of_constant_currents():
    time, current_a, current_d = constant_supplies(-2.5e-3, -1.0e-3)
    power = post_tone.supply_power_mw(time, current_a, current_d, 1.2, 1.1, START, COUNT * PERIOD)
    assert power == pytest.approx(1.2 * 2.5 + 1.1 * 1.0, rel=1e-9)


def test_power_outside_the_record_is_left_out():
    time, current_a, current_d = constant_supplies(-2.5e-3, -1.0e-3)
    current_d[time < START - PERIOD] = -50e-3
    power = post_tone.supply_power_mw(time, current_a, current_d, 1.2, 1.2, START, COUNT * PERIOD)
    assert power == pytest.approx(1.2 * 3.5, rel=1e-9)


def test_power_of_a_current_ramp_is_its_mean():
    time = np.linspace(START, START + COUNT * PERIOD, 101)
    current_a = -np.linspace(1e-3, 3e-3, 101)
    power = post_tone.supply_power_mw(time, current_a, np.zeros(101), 1.0, 1.0, START, COUNT * PERIOD)
    assert power == pytest.approx(2.0, rel=1e-9)


def test_swapped_current_sign_is_refused():
    time, current_a, current_d = constant_supplies(2.5e-3, 1.0e-3)
    with pytest.raises(ValueError):
        post_tone.supply_power_mw(time, current_a, current_d, 1.2, 1.2, START, COUNT * PERIOD)


def run_main(monkeypatch, capsys, folder, *name):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    post_tone.main(*name)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    time, out = staircase(0.0)
    current_a = np.full_like(time, -2.2e-3)
    current_d = np.full_like(time, -0.8e-3)
    np.savetxt(tmp_path / "tone.txt", np.column_stack([time, out, time, current_a, time, current_d]))
    printed = run_main(monkeypatch, capsys, tmp_path)
    assert float(printed["sfdr_dbc"]) == pytest.approx(sfdr_dbc(make_decks.TONE_CODES, 25), abs=1e-3)
    assert float(printed["power_mw"]) == pytest.approx(3.6, rel=1e-6)
    assert float(printed["power_vdda_mw"]) == pytest.approx(1.2 * 2.2, rel=1e-6)
    assert float(printed["power_vddd_mw"]) == pytest.approx(1.2 * 0.8, rel=1e-6)
    # the ideal record reads as the circuit does when the output steps cleanly
    assert float(printed["sfdr_ideal_dbc"]) == pytest.approx(67.18, abs=0.01)
    assert float(printed["sfdr_ideal_dbc"]) == pytest.approx(float(printed["sfdr_dbc"]), abs=1e-3)
    assert float(printed["hd2_dbc"]) < -67.1 and float(printed["hd3_dbc"]) < -67.1


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(FileNotFoundError):
        run_main(monkeypatch, capsys, tmp_path)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "tone.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path)


def test_missing_supply_setting_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        post_tone.main()


def test_ideal_figure_follows_late_switching(tmp_path, monkeypatch, capsys):
    # a quarter period late, the ideal record is read through the same mix of codes
    time, out = staircase(PERIOD / 4)
    current_a = np.full_like(time, -2.2e-3)
    current_d = np.full_like(time, -0.8e-3)
    np.savetxt(tmp_path / "tone.txt", np.column_stack([time, out, time, current_a, time, current_d]))
    printed = run_main(monkeypatch, capsys, tmp_path)
    codes = np.array(make_decks.TONE_CODES, dtype=float)
    assert float(printed["sfdr_ideal_dbc"]) == pytest.approx(sfdr_dbc(0.75 * codes + 0.25 * np.roll(codes, 1), 25), abs=1e-3)
    assert float(printed["sfdr_ideal_dbc"]) > 67.18 + 4.0
    assert float(printed["sfdr_ideal_dbc"]) == pytest.approx(float(printed["sfdr_dbc"]), abs=1e-3)


def test_slow_deck_is_generated():
    deck = make_decks.tone_slow_deck()
    assert (ROOT / "benches" / "tone_slow.spice").read_text() == deck
    assert "wrdata tone_slow.txt v(outn)-v(outp) i(va) i(vd)" in deck
    assert "tran 1n 5.645000e-07 0 1.900000e-11" in deck


def test_slow_record_is_its_own_tone():
    assert len(make_decks.SLOW_TONE_CODES) == 128
    assert post_tone.RECORDS["tone_slow"] == (make_decks.SLOW_TONE_CODES, 13)
    assert post_tone.RECORDS["tone"] == (make_decks.TONE_CODES, 25)


def write_record(folder, name, codes):
    time, out = staircase(0.0, codes)
    current_a = np.full_like(time, -2.2e-3)
    current_d = np.full_like(time, -0.8e-3)
    np.savetxt(folder / f"{name}.txt", np.column_stack([time, out, time, current_a, time, current_d]))


def test_slow_record_is_read_with_its_own_codes_and_cycles(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, "tone_slow", make_decks.SLOW_TONE_CODES)
    printed = run_main(monkeypatch, capsys, tmp_path, "tone_slow")
    assert float(printed["sfdr_dbc"]) == pytest.approx(sfdr_dbc(make_decks.SLOW_TONE_CODES, 13), abs=1e-3)
    assert float(printed["sfdr_ideal_dbc"]) == pytest.approx(float(printed["sfdr_dbc"]), abs=1e-3)


def test_slow_record_with_a_second_harmonic_reads_it(tmp_path, monkeypatch, capsys):
    # a bow of -50 dBc at twice the tone's frequency is read as HD2 and sets the SFDR
    codes = np.array(make_decks.SLOW_TONE_CODES, dtype=float)
    n = np.arange(128)
    amplitude = (codes.max() - codes.min()) / 2
    bent = codes + amplitude * 10 ** (-50 / 20) * np.cos(2 * np.pi * 2 * 13 * n / 128)
    write_record(tmp_path, "tone_slow", bent.tolist())
    printed = run_main(monkeypatch, capsys, tmp_path, "tone_slow")
    assert float(printed["hd2_dbc"]) == pytest.approx(-50.0, abs=0.5)
    assert float(printed["sfdr_dbc"]) == pytest.approx(50.0, abs=0.5)


def test_slow_record_is_not_read_from_the_typical_file(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, "tone", make_decks.TONE_CODES)
    with pytest.raises(FileNotFoundError):
        run_main(monkeypatch, capsys, tmp_path, "tone_slow")


def test_typical_record_in_the_slow_file_fails(tmp_path, monkeypatch, capsys):
    # 256 samples where 128 are read: the record runs past the file's end
    time, out = staircase(0.0, make_decks.TONE_CODES[:64])
    np.savetxt(tmp_path / "tone_slow.txt", np.column_stack([time, out, time, 0 * time - 1e-3, time, 0 * time - 1e-3]))
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path, "tone_slow")


def test_garbled_slow_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "tone_slow.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path, "tone_slow")


def test_unknown_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, "tone", make_decks.TONE_CODES)
    with pytest.raises(SystemExit):
        run_main(monkeypatch, capsys, tmp_path, "tone_fast")
