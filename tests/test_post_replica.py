import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import post_replica

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "decks"
STOP = 2.2e-6
VBM = 0.58
VBL = 0.62
STEP = 3e-3


def line(time, level, zeta, frequency=4e6):
    """A bias line that answers the IREF step as a second-order system."""
    wn = 2 * math.pi * frequency
    since = np.maximum(time - post_replica.STEP_AT, 0.0)
    if zeta >= 1:
        return level + STEP * (1 - (1 + wn * since) * np.exp(-wn * since))
    wd = wn * math.sqrt(1 - zeta ** 2)
    envelope = np.exp(-zeta * wn * since) / math.sqrt(1 - zeta ** 2)
    return level + STEP * (1 - envelope * np.sin(wd * since + math.acos(zeta)))


def overshoot_pct(zeta):
    return 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))


def record(zeta_vbm, zeta_vbl, step=0.2e-9):
    time = np.arange(0.0, STOP + step / 2, step)
    return {"time": time, "vbm": line(time, VBM, zeta_vbm), "vbl": line(time, VBL, zeta_vbl)}


def test_deck_steps_iref_where_the_script_looks():
    deck = (ROOT / "benches" / "replica_step.spice").read_text()
    source = re.search(r"^IREFS VDDA IREF PWL\((.*)\)$", deck, re.MULTILINE)
    assert source.group(1).split() == ["0", "62.5u", "200n", "62.5u", "201n", "63.75u"]
    assert post_replica.STEP_AT == pytest.approx(200e-9)
    assert "wrdata replica_step.txt v(xcore.vbm) v(xcore.vbl)" in deck
    assert "tran 0.1n 2.2u" in deck


def test_critically_damped_lines_have_no_overshoot():
    figures = post_replica.figures(record(1.0, 1.0))
    assert figures["vbm_overshoot_pct"] == 0.0
    assert figures["vbl_overshoot_pct"] == 0.0
    assert figures["replica_overshoot_pct"] == 0.0


@pytest.mark.parametrize("zetas", [(0.5, 0.7), (0.7, 0.5)])
def test_the_worse_line_is_the_figure(zetas):
    figures = post_replica.figures(record(*zetas))
    assert figures["vbm_overshoot_pct"] == pytest.approx(overshoot_pct(zetas[0]), rel=0.01)
    assert figures["vbl_overshoot_pct"] == pytest.approx(overshoot_pct(zetas[1]), rel=0.01)
    assert figures["replica_overshoot_pct"] == pytest.approx(overshoot_pct(0.5), rel=0.01)


def test_settling_times_are_in_ns():
    figures = post_replica.figures(record(1.0, 1.0))
    # (1 + x) e^-x = 0.02 at x = 5.834, with wn = 2 pi 4 MHz
    expected = 5.834 / (2 * math.pi * 4e6) * 1e9
    assert figures["vbm_settle_ns"] == pytest.approx(expected, rel=0.002)
    assert figures["vbl_settle_ns"] == pytest.approx(expected, rel=0.002)


def test_line_that_misses_the_step_fails():
    data = record(0.7, 0.7)
    data["vbl"] = np.full(data["time"].size, VBL)
    with pytest.raises(ValueError, match="did not follow"):
        post_replica.figures(data)


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post_replica.main()
    return capsys.readouterr().out


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    data = record(0.7, 0.5)
    time = data["time"]
    np.savetxt(tmp_path / "replica_step.txt", np.column_stack([time, data["vbm"], time, data["vbl"]]))
    printed = dict(row.split(" = ") for row in run_main(monkeypatch, capsys, tmp_path).splitlines())
    assert set(printed) == {"vbm_overshoot_pct", "vbm_settle_ns", "vbl_overshoot_pct", "vbl_settle_ns",
                            "replica_overshoot_pct"}
    assert float(printed["replica_overshoot_pct"]) == pytest.approx(overshoot_pct(0.5), rel=0.01)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(FileNotFoundError):
        run_main(monkeypatch, capsys, tmp_path)


@pytest.mark.parametrize("case", ["replica_step_garbled.txt", "replica_step_short_line.txt"])
def test_garbled_file_fails(case, tmp_path, monkeypatch, capsys):
    (tmp_path / "replica_step.txt").write_text((CASES / case).read_text())
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path)


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post_replica.main()
