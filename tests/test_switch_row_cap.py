import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "switch_row_cap.spice"
CASES = ROOT / "tests" / "cases" / "switch_row_cap"


def run(tmp_path, row, **values):
    """Runs the bench deck on a stand-in row, with the parameters signoff would supply."""
    title, body = DECK.read_text().split("\n", 1)
    params = {"vdd": 1.2, "vddd": 1.2, "base_p": "200f", "base_n": "190f", "extra_p": "100f", "extra_n": "100f"}
    params.update(values)
    header = ".param " + " ".join(f"{name}={value}" for name, value in params.items())
    deck = tmp_path / "deck.spice"
    deck.write_text(f"{title}\n{header}\n.include {CASES / row}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_known_capacitances(tmp_path):
    figures = run(tmp_path, "row.spice")
    assert figures["outp_cap_ff"] == pytest.approx(320, abs=0.5)
    assert figures["outn_cap_ff"] == pytest.approx(310, abs=0.5)
    assert figures["outp_off_cap_ff"] == pytest.approx(220, abs=0.5)
    assert figures["outn_off_cap_ff"] == pytest.approx(210, abs=0.5)
    assert figures["cap_mismatch_ff"] == pytest.approx(10, abs=0.5)


def test_mismatch_is_p_less_n_in_both_orders(tmp_path):
    figures = run(tmp_path, "row.spice", base_p="190f", base_n="200f", extra_p="60f", extra_n="100f")
    assert figures["outp_cap_ff"] == pytest.approx(270, abs=0.5)
    assert figures["outn_cap_ff"] == pytest.approx(320, abs=0.5)
    assert figures["cap_mismatch_ff"] == pytest.approx(-50, abs=0.5)


def test_a_switch_that_stays_off_prints_no_figure(tmp_path):
    assert run(tmp_path, "row_open.spice") == {}


def test_a_missing_row_prints_no_figure(tmp_path):
    assert run(tmp_path, "missing.spice") == {}
