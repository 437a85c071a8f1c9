from pathlib import Path

import pytest

from flow.reports import (ReportError, clock_gate_check, output_window, pin_window, route_violations, tagged,
                          total_power_w)

CASES = Path(__file__).parent / "cases" / "flow"


def test_violations_after_the_last_iteration():
    assert route_violations(CASES / "route_three.log", CASES / "route_three.rpt") == 3


def test_clean_route_reads_zero_from_the_log_and_an_empty_report():
    assert route_violations(CASES / "route_clean.log", CASES / "route_clean.rpt") == 0


def test_missing_router_log_fails():
    with pytest.raises(ReportError, match="no such report"):
        route_violations(CASES / "no_such.log", CASES / "route_clean.rpt")


def test_missing_router_report_fails():
    with pytest.raises(ReportError, match="no such report"):
        route_violations(CASES / "route_clean.log", CASES / "no_such.rpt")


def test_log_without_a_count_fails():
    with pytest.raises(ReportError, match="no 'Number of violations'"):
        route_violations(CASES / "route_garbled.log", CASES / "route_clean.rpt")


def test_report_with_a_cut_entry_fails():
    with pytest.raises(ReportError, match="2 violations announced, 1 read whole"):
        route_violations(CASES / "route_three.log", CASES / "route_garbled.rpt")


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(ReportError, match="3 violations listed, the router's log says 0"):
        route_violations(CASES / "route_clean.log", CASES / "route_three.rpt")


def test_slacks_from_a_timing_session():
    values = tagged(CASES / "timing_slow.log", ["setup_ns", "hold_ns"])
    assert values == {"setup_ns": -2.1883, "hold_ns": 0.1047}


def test_timing_session_that_failed_fails():
    with pytest.raises(ReportError, match="no constrained max path"):
        tagged(CASES / "timing_failed.log", ["setup_ns", "hold_ns"])


def test_timing_session_with_a_garbled_value_fails():
    with pytest.raises(ReportError, match="not a number"):
        tagged(CASES / "timing_garbled.log", ["setup_ns", "hold_ns"])


def test_timing_session_cut_short_fails():
    with pytest.raises(ReportError, match="0 lines 'NUNCAL hold_ns'"):
        tagged(CASES / "timing_garbled.log", ["hold_ns"])


def test_total_power():
    assert total_power_w(CASES / "power.json") == pytest.approx(1.234567e-3, rel=1e-9)


def test_power_report_without_a_total_fails():
    with pytest.raises(ReportError, match="no total power"):
        total_power_w(CASES / "power_garbled.json")


def test_netlist_with_one_gating_cell_passes():
    cells = clock_gate_check(CASES / "netlist_gate.v", CASES / "latches.lib")
    assert cells == {"sg13g2_lgcp_1": 1, "sg13g2_dfrbpq_1": 2, "sg13g2_buf_1": 1}


def test_netlist_with_a_latch_and_gate_fails():
    with pytest.raises(ReportError, match="0 sg13g2_lgcp_1, not one"):
        clock_gate_check(CASES / "netlist_latch.v", CASES / "latches.lib")


def test_pin_window_takes_the_latest_setup_and_hold():
    # data[1] needs the most setup (4 - (2.4 + 2.1)), data[0] the most hold (1.2 - 0.2)
    assert pin_window(CASES / "interface.log", ["data[0]", "data[1]"]) == pytest.approx((-0.5, 1.0), abs=1e-9)
    assert pin_window(CASES / "interface.log", ["scan_en", "scan_in"]) == pytest.approx((1.0, 1.05), abs=1e-9)


def test_pin_window_in_either_order(tmp_path):
    lines = (CASES / "interface.log").read_text().splitlines()
    reversed_log = tmp_path / "reversed.log"
    reversed_log.write_text("\n".join(reversed(lines)) + "\n")
    assert pin_window(reversed_log, ["data[0]", "data[1]"]) == pytest.approx((-0.5, 1.0), abs=1e-9)
    assert output_window(reversed_log, "scan_out") == pytest.approx((2.04, 1.83), abs=1e-9)


def test_pin_window_without_a_port_fails():
    with pytest.raises(ReportError, match=r"no max path from data\[2\]"):
        pin_window(CASES / "interface.log", ["data[0]", "data[2]"])


def test_pin_window_without_a_hold_path_fails():
    with pytest.raises(ReportError, match=r"no min path from data\[1\]"):
        pin_window(CASES / "interface_short.log", ["data[0]", "data[1]"])


def test_pin_window_with_a_garbled_slack_fails():
    with pytest.raises(ReportError, match="no finite number"):
        pin_window(CASES / "interface_garbled.log", ["data[0]"])


def test_pin_window_with_a_cut_line_fails():
    with pytest.raises(ReportError, match="unread line"):
        pin_window(CASES / "interface_cut.log", ["data[0]"])


def test_pin_window_of_a_failed_session_fails():
    with pytest.raises(ReportError, match="not launched by clk rising"):
        pin_window(CASES / "interface_failed.log", ["data[0]"])


def test_output_window_takes_the_latest_and_the_earliest():
    assert output_window(CASES / "interface.log", "scan_out") == pytest.approx((2.04, 1.83), abs=1e-9)


def test_output_window_without_a_min_path_fails():
    with pytest.raises(ReportError, match="no min path to scan_out"):
        output_window(CASES / "interface_short.log", "scan_out")


def test_output_window_with_a_garbled_arrival_fails():
    with pytest.raises(ReportError, match="no finite number"):
        output_window(CASES / "interface_garbled.log", "scan_out")


def test_output_window_with_a_cut_line_fails():
    with pytest.raises(ReportError, match="unread line"):
        output_window(CASES / "interface_cut.log", "scan_out")
