from pathlib import Path

import numpy as np
import pytest

from benches.model_params import port_parameters, ports_core, static_macro, write_parameters

CASES = Path(__file__).parent / "cases" / "model"


def test_port_parameters_from_a_ports_log():
    values = {(name, index): value for name, index, value in
              port_parameters((CASES / "ports_ok.log").read_text())}
    assert values[("i_msb", 1)] == pytest.approx(1.27374e-4)
    # unit 1 gives 0.085 uA for the 0.1 V between the two output levels
    assert values[("g_msb", 1)] == pytest.approx((1.27374e-4 - 1.27289e-4) / 0.1)
    assert values[("i_lsb", 5)] == pytest.approx(6.36131e-5)
    assert values[("i_pedestal", 0)] == pytest.approx(3.16683e-5)
    # the preamplifier balances with TRIMP 0.27 uA above TRIMN's 156.25 uA
    assert values[("offset_current", 0)] == pytest.approx(1.559787e-4 - 80 * 2e-3 / 1024)
    assert values[("c_core", 0)] == pytest.approx(0.5 * (4.24189e-13 + 2.98101e-13))


def test_missing_current_fails():
    with pytest.raises(ValueError, match="cm7_low"):
        port_parameters((CASES / "ports_missing.log").read_text())


def test_levels_too_close_for_a_slope_fail():
    with pytest.raises(ValueError, match="too close"):
        port_parameters((CASES / "ports_flat.log").read_text())


def test_parameter_file_replaces_a_measured_value(tmp_path):
    parameters = port_parameters((CASES / "ports_ok.log").read_text())
    path = tmp_path / "model.params"
    write_parameters(path, parameters, 1.2, changes=[("offset_current", 0, 1e-6)])
    lines = path.read_text().splitlines()
    assert "offset_current 0 1.000000000e-06" in lines
    assert sum(line.startswith("offset_current ") for line in lines) == 1
    assert "c_p 0 2.361145000e-12" in lines


def test_ports_core_keeps_every_instance_in_order():
    original = [line.split()[0] for line in (Path(__file__).parent.parent / "spice/nuncal_core.spice")
                .read_text().splitlines() if line.startswith("X")]
    rewritten = [line.split()[0] for line in ports_core().splitlines() if line.startswith("X")]
    assert rewritten == original


def test_static_macro_keeps_the_buffers_and_drops_the_logic():
    text = static_macro({"msb_d3": 1})
    assert not [line for line in text.splitlines() if line.startswith(("A", ".model"))]
    assert "VQ_MSB_D3 q_msb_d3 VSS {1*vddd}" in text
    assert sum(line.startswith("XBUF_") for line in text.splitlines()) == 56


def test_static_macro_refuses_an_unknown_output():
    with pytest.raises(ValueError):
        static_macro({"msb_d16": 1})


def test_step_data_follow_the_macro_clock_bridge():
    from benches.model_params import clock_to_output
    assert clock_to_output() == pytest.approx(0.6e-9)


def step_record(charges, delay=0.45e-9):
    """Port currents of the step deck: each class's current moves to OUTP at its up edges and
    back at its down edges in both runs, all at edge + delay, and charges[(side, run, edge)]
    flows into that output as a triangular pulse just after the move."""
    from benches import model_params as m
    time = np.arange(0, m.STEP_STOP, 1e-12)
    drawn = {"p": np.full(time.shape, 1e-4), "n": np.full(time.shape, 2.1e-3)}
    for up, down in ((m.MSB_UP_EDGE, m.MSB_DOWN_EDGE), (m.LSB_UP_EDGE, m.LSB_DOWN_EDGE)):
        for run in (0, 1):
            start, stop = run * m.PHASE + up + delay, run * m.PHASE + down + delay
            moved = np.where((time >= start) & (time < stop), 1e-3, 0.0)
            drawn["p"] += moved
            drawn["n"] -= moved
            for side in ("p", "n"):
                for edge, at in (("up", start), ("down", stop)):
                    q = charges.get((side, run, edge), 0.0)
                    pulse_start = at + 100e-12
                    drawn[side] -= np.interp(time, [pulse_start, pulse_start + 25e-12, pulse_start + 50e-12],
                                             [0, 2 * q / 50e-12, 0], left=0, right=0)
    return {"time": time, **drawn}


def test_step_charges_with_a_known_answer():
    from benches import model_params as m
    width = m.STEP_UNITS * m.MSB_SWITCH_UM
    # OUTP joins with 30 fC when OUTP sits SPREAD above OUTN, 50 fC when below: slope -20 fC / 0.28 V;
    # OUTN leaves with -10 fC in both runs; OUTN joins with 40 fC above and 20 fC below
    charges = {("p", 0, "up"): 30e-15, ("p", 1, "up"): 50e-15,
               ("n", 0, "up"): -10e-15, ("n", 1, "up"): -10e-15,
               ("n", 0, "down"): 20e-15, ("n", 1, "down"): 40e-15}
    record = step_record(charges)
    delay, values = m.class_charges(record["time"], record, m.MSB_UP_EDGE, m.MSB_DOWN_EDGE, width)
    assert delay == pytest.approx(0.45e-9, abs=2e-12)
    assert values["q_join", 0] * width == pytest.approx(40e-15, rel=0.02)
    assert values["q_join_slope", 0] * width == pytest.approx(-20e-15 / (2 * m.SPREAD), rel=0.02)
    assert values["q_leave", 1] * width == pytest.approx(-10e-15, rel=0.02)
    assert values["q_leave_slope", 1] * width == pytest.approx(0.0, abs=1e-15 / (2 * m.SPREAD))
    assert values["q_join", 1] * width == pytest.approx(30e-15, rel=0.02)
    # OUTN is SPREAD below OUTP in the first run, so its smaller charge there makes the slope positive
    assert values["q_join_slope", 1] * width == pytest.approx(20e-15 / (2 * m.SPREAD), rel=0.02)
    # the 1 ps grid moves each step by up to half a sample: 0.5 fC at 1 mA
    assert values["q_leave", 0] * width == pytest.approx(0.0, abs=1e-15)


def test_step_record_with_the_outputs_swapped_fails():
    from benches import model_params as m
    record = step_record({})
    swapped = {"time": record["time"], "p": record["n"], "n": record["p"]}
    with pytest.raises(ValueError, match="wrong way"):
        m.class_charges(swapped["time"], swapped, m.MSB_UP_EDGE, m.MSB_DOWN_EDGE, 48.0)
