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


def test_source_capacitances_from_a_capacitance_log():
    from benches.model_params import source_capacitances
    values = {(name, index): value for name, index, value in
              source_capacitances((CASES / "caps_ok.log").read_text())}
    assert values[("c_core_off", 0)] == pytest.approx(2.44746e-13)
    assert values[("c_core_off", 1)] == pytest.approx(2.98101e-13)
    # unit 4 adds 6.7 fF to OUTP and 6.2 fF to OUTN, each against that side with no source on it
    assert values[("c_msb_p", 4)] == pytest.approx(6.7e-15, abs=1e-18)
    assert values[("c_msb_n", 4)] == pytest.approx(6.2e-15, abs=1e-18)
    assert values[("c_lsb_p", 5)] == pytest.approx(6.0e-15, abs=1e-18)
    assert values[("c_lsb_n", 5)] == pytest.approx(5.4e-15, abs=1e-18)
    assert values[("c_cal_p", 0)] == pytest.approx(0.3e-15, abs=1e-18)
    assert values[("c_cal_n", 6)] == pytest.approx(1.45e-15, abs=1e-18)
    assert len(values) == 2 + 2 * 28


def test_missing_source_capacitance_fails():
    from benches.model_params import source_capacitances
    with pytest.raises(ValueError, match="c_cb3_n"):
        source_capacitances((CASES / "caps_missing.log").read_text())


def test_parameter_file_takes_each_side_with_every_source_off(tmp_path):
    from benches.model_params import source_capacitances
    parameters = (port_parameters((CASES / "ports_ok.log").read_text())
                  + source_capacitances((CASES / "caps_ok.log").read_text()))
    path = tmp_path / "model.params"
    write_parameters(path, parameters, 1.2)
    lines = path.read_text().splitlines()
    assert "c_p 0 2.244746000e-12" in lines
    assert "c_n 0 2.298101000e-12" in lines
    assert "c_msb_n 4 6.200000000e-15" in lines
    assert not [line for line in lines if line.startswith("c_core")]


def test_each_capacitance_reading_sees_its_source_alone_moved(monkeypatch, tmp_path):
    """Plays the capacitance deck's moves of the data lines and checks which sources sit on
    OUTP at each reading: for an OUTN reading every source but one, for an OUTP reading that
    one alone."""
    from benches.model_params import SOURCE_PORTS, capacitance_deck
    data = ([f"msb_d{u}" for u in range(1, 16)] + [f"lsb_d{b}" for b in range(6)]
            + [f"cal_d{b}" for b in range(7)])
    port_of = dict(zip(data, SOURCE_PORTS))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    operating_point = tmp_path / "ports_op.txt"
    operating_point.write_text("* Intermediate Transient Solution\n.ic v(outp) = 1.1\n"
                               ".ic v(xdut.q_msb_d1) = 1.2\n")
    text = capacitance_deck(operating_point)
    assert ".nodeset v(xdut.q_msb_d1) = 1.2" in text
    on_p = set(SOURCE_PORTS)
    magnitude = {"p": "0", "n": "0"}
    readings = {}
    for line in text.split(".control")[1].splitlines():
        fields = line.split()
        if line.startswith("alter v.xdut.vq_"):
            port = port_of[fields[1][len("v.xdut.vq_"):]]
            (on_p.add if fields[-1] == "$logic_high" else on_p.discard)(port)
        elif line.startswith("alter vout"):
            magnitude[fields[1][-1]] = fields[-1]
        elif line.startswith('echo "c_'):
            excited = "".join(side for side, value in magnitude.items() if value == "1")
            readings[line.split('"')[1].split()[0]] = (excited, frozenset(on_p))
    assert readings.pop("c_off_p") == ("p", frozenset())
    assert readings.pop("c_off_n") == ("n", frozenset(SOURCE_PORTS))
    for port in SOURCE_PORTS:
        assert readings.pop(f"c_{port.lower()}_n") == ("n", frozenset(SOURCE_PORTS) - {port})
        assert readings.pop(f"c_{port.lower()}_p") == ("p", frozenset({port}))
    assert not readings


def test_capacitance_deck_without_an_operating_point_fails(monkeypatch, tmp_path):
    from benches.model_params import capacitance_deck
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    empty = tmp_path / "ports_op.txt"
    empty.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(ValueError, match="no node voltages"):
        capacitance_deck(empty)


def row_record(instant, currents, swap=False):
    """Port currents of the row deck. Every cell sits on OUTN but for its own two edges: at
    the first it moves to OUTP by a 40 ps ramp that passes half-way at its edge +
    instant(cell, side), at the next it moves back; every falling and rising CLK edge adds the
    same 6 uA ring to both ports, more than the smallest cell's step."""
    from benches import model_row as r
    stop = r.edge(len(r.CELLS) - 1) + r.PERIOD + 3.8e-9
    time = np.arange(0, stop, 1e-12)
    drawn = {"p": np.zeros(time.shape), "n": np.full(time.shape, sum(currents))}
    for edge in np.arange(r.FIRST_EDGE, stop, r.PERIOD / 2):
        after = np.clip(time - edge - 50e-12, 0, None)
        ring = 6e-6 * np.sin(2 * np.pi * after / 150e-12) * np.exp(-after / 200e-12) * (time > edge + 50e-12)
        drawn["p"] += ring
        drawn["n"] -= 0.7 * ring
    for number, current in enumerate(currents):
        for side, sign in (("p", 1), ("n", -1)):
            rise = np.clip((time - r.edge(number) - instant(number, side)) / 40e-12 + 0.5, 0, 1)
            fall = np.clip((time - r.edge(number) - r.PERIOD - instant(number, side)) / 40e-12 + 0.5, 0, 1)
            drawn[side] += sign * current * (rise - fall)
    if swap:
        drawn = {"p": drawn["n"], "n": drawn["p"]}
    return time, drawn


def write_row_record(path, time, drawn):
    with open(path, "w") as handle:
        for t, p, n in zip(time, drawn["p"], drawn["n"]):
            handle.write(f"{t:.6e} {p:.9e} {t:.6e} {n:.9e}\n")


ROW_CURRENTS = [124e-6] * 15 + [1.94e-6 * 2 ** b for b in range(6)] + [0.485e-6 * 2 ** b for b in range(7)]


def row_instant(number, side):
    """500 ps plus 3 ps a cell, OUTP 20 ps later than OUTN, so each cell's mean is 500 ps +
    3 ps a cell."""
    return 500e-12 + 3e-12 * number + (10e-12 if side == "p" else -10e-12)


@pytest.fixture(scope="module")
def row_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("row") / "row.txt"
    write_row_record(path, *row_record(row_instant, ROW_CURRENTS))
    return path


def test_row_instants_with_a_known_answer(row_file):
    from benches import model_row as r
    instants = r.row_instants(row_file)
    for number, (kind, index, _, _) in enumerate(r.CELLS):
        assert instants[kind, index] == pytest.approx(500e-12 + 3e-12 * number, abs=0.3e-12), (kind, index)


def test_row_skews_against_the_step_deck_cells():
    from benches import model_row as r
    instants = {(kind, index): 500e-12 + 3e-12 * number for number, (kind, index, _, _) in enumerate(r.CELLS)}
    weights = {b: 2 ** b for b in range(6)}
    skews = {(name, index): value for name, index, value in r.row_skews(instants, weights, 3)}
    # MSB units 1 to 3 average to the class delay: unit 2's instant
    assert skews["msb_skew", 2] == pytest.approx(0.0, abs=1e-16)
    assert skews["msb_skew", 15] == pytest.approx(39e-12)
    # the LSB reference weighs bit b by 2^b: cells 15 to 20 give 545 + 3 (258 / 63) ps
    reference = 545e-12 + 3e-12 * 258 / 63
    assert skews["lsb_skew", 0] == pytest.approx(545e-12 - reference)
    assert skews["lsb_skew", 5] == pytest.approx(560e-12 - reference)
    assert skews["cal_skew", 6] == pytest.approx(581e-12 - reference)
    assert len(skews) == 28


def test_row_record_with_the_outputs_swapped_fails(tmp_path):
    from benches import model_row as r
    path = tmp_path / "row.txt"
    write_row_record(path, *row_record(row_instant, ROW_CURRENTS, swap=True))
    with pytest.raises(ValueError, match="wrong way"):
        r.row_instants(path)


def test_short_row_record_fails(tmp_path):
    from benches import model_row as r
    time, drawn = row_record(row_instant, ROW_CURRENTS)
    keep = time < r.edge(len(r.CELLS) - 1)
    path = tmp_path / "row.txt"
    write_row_record(path, time[keep], {side: values[keep] for side, values in drawn.items()})
    with pytest.raises(ValueError, match="cover"):
        r.row_instants(path)


def test_capacitance_deck_agrees_with_the_ports_deck():
    from benches.model_params import same_circuit, source_capacitances
    capacitances = source_capacitances((CASES / "caps_ok.log").read_text())
    same_circuit((CASES / "ports_ok.log").read_text(), capacitances)
    moved = [(name, index, value + 0.2e-15 if (name, index) == ("c_core_off", 1) else value)
             for name, index, value in capacitances]
    with pytest.raises(ValueError, match="reads OUTN as"):
        same_circuit((CASES / "ports_ok.log").read_text(), moved)


@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    import subprocess
    root = Path(__file__).parent.parent
    rtl = [str(path) for path in sorted((root / "rtl").glob("*.sv")) if path.name != "nuncal_logic_cosim.sv"]
    vvp = tmp_path_factory.mktemp("model") / "model_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(root / "benches"), "-o", str(vvp),
                    str(root / "benches/model_top.sv"), str(root / "model/nuncal_model.sv"), *rtl],
                   check=True, capture_output=True)
    return vvp


def run_model_with(vvp, tmp_path, lines):
    import subprocess
    params = tmp_path / "model.params"
    params.write_text("".join(f"{line}\n" for line in lines))
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params+{params}"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout


def test_model_takes_each_source_capacitance_and_skew(model_vvp, tmp_path):
    status, output = run_model_with(model_vvp, tmp_path, [
        "msb_delay 0 6e-10", "lsb_delay 0 5e-10", "c_p 0 2.3e-12", "c_n 0 2.3e-12",
        "c_msb_p 15 5e-15", "c_msb_n 1 5e-15", "c_lsb_p 5 9e-15", "c_lsb_n 0 1e-15",
        "c_cal_p 6 1.6e-15", "c_cal_n 0 0.3e-15",
        "msb_skew 1 -2e-12", "msb_skew 15 2e-12", "lsb_skew 0 6e-11", "cal_skew 6 -3e-11"])
    assert status == 0 and "model_top: finished" in output and "error" not in output, output


@pytest.mark.parametrize("line, message", [
    ("c_msb_q 1 5e-15", "unknown parameter c_msb_q"),
    ("c_msb_p 16 5e-15", "c_msb_p has no source 16"),
    ("msb_skew 0 1e-12", "msb_skew has no source 0"),
    ("c_cal_n 7 1e-15", "c_cal_n has no source 7"),
    ("lsb_skew 3 -6e-10", "LSB bit 3 switches before its driver opens"),
    ("msb_q_toggle_slope 2 1e-16", "output index 2 is neither OUTP (0) nor OUTN (1)"),
])
def test_model_refuses_a_bad_parameter(model_vvp, tmp_path, line, message):
    # $finish(1) leaves vvp's exit status at 0, so the bench reads the log, as here
    _, output = run_model_with(model_vvp, tmp_path, ["msb_delay 0 6e-10", "lsb_delay 0 5e-10", line])
    assert message in output and "model_top: finished" not in output, output


def test_row_deck_sinks_every_source_and_moves_one_cell_an_edge():
    from benches import model_row as r
    currents = {port: 1e-6 * (number + 1) for number, (_, _, port, _) in enumerate(r.CELLS)}
    text = r.row_deck("/work", "* row\n", currents, 0.6e-9)
    assert "ISINK_CM7 CM7 VSS 7.000000e-06" in text
    assert "ISINK_CB6 CB6 VSS 2.800000e-05" in text
    # MSB unit 1 rises 0.6 ns after the CLK edge that leads the falling edge of its step
    start = r.edge(0) - 2.025e-9 + 0.6e-9
    assert f"VS_MSB_D1 S_MSB_D1 VSS PWL(0 0 {start:.4e} 0 {start + 80e-12:.4e} {{vddd}}" in text
    # and back to OUTN at the next falling edge, before the next cell moves
    assert f"{start + 4e-9:.4e} {{vddd}} {start + 4e-9 + 80e-12:.4e} 0)" in text
    assert "VH_CMP_EN CMP_EN 0 0" in text and "VH_OUTP OUTP 0 {vdd - 0.1}" in text
    row = next(line for line in text.splitlines() if line.startswith("XROW "))
    assert row.split() == r.row_call().split() and row.split()[-1] == "switch_row"


def test_row_deck_without_a_sink_current_fails():
    from benches import model_row as r
    currents = {port: 1e-6 for _, _, port, _ in r.CELLS if port != "CL3"}
    with pytest.raises(ValueError, match="CL3"):
        r.row_deck("/work", "* row\n", currents, 0.6e-9)


@pytest.mark.parametrize("toggle, runs", [
    (["msb_q_toggle_slope 0 2e-16", "msb_q_toggle_slope 1 -1e-16"], True),
    (["msb_q_toggle_slope 1 -1e-16"], False),
    ([], False),
])
def test_model_needs_the_toggle_slope_with_msb_charges(model_vvp, tmp_path, toggle, runs):
    charges = ["msb_q_join 0 3e-16", "msb_q_join 1 2.7e-16", "msb_q_join_slope 0 -3.8e-16"]
    _, output = run_model_with(model_vvp, tmp_path, ["msb_delay 0 6e-10", "lsb_delay 0 5e-10"] + charges + toggle)
    assert ("model_top: finished" in output) == runs, output
    if not runs:
        assert "without msb_q_toggle_slope for both outputs" in output
