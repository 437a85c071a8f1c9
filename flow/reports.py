"""Readers for the flow bench: the detailed router's count, the bench's own NUNCAL lines, the
power report and the routed netlist. Each raises ReportError where its input is missing or
does not read as expected, so that run.sh fails rather than print a figure it did not find."""

import json
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


# [INFO DRT-0199]   Number of violations = 12.
_DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
# One entry of the router's report:
#   violation type: Short
#   	srcs: net:_0776_ net:net2237
#   	bbox = (103.1000, 117.9200) - (103.3000, 118.1200) on Layer Metal2
_DRT_ENTRY = re.compile(r"^violation type: \S.*\n\s+srcs:.*\n\s+bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) "
                        r"on Layer \S+\s*$", re.M)


def route_violations(log_path, report_path):
    """Violations that the detailed router left: the count after its last iteration in its log,
    which the entries of its DRC report must match."""
    counts = _DRT_COUNT.findall(_text(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no 'Number of violations' line from the detailed router")
    count = int(counts[-1])
    report = _text(report_path)
    entries = len(_DRT_ENTRY.findall(report))
    announced = len(re.findall(r"violation type:", report))
    if entries != announced:
        raise ReportError(f"{report_path}: {announced} violations announced, {entries} read whole")
    if entries != count:
        raise ReportError(f"{report_path}: {entries} violations listed, the router's log says {count}")
    return count


def _session(path):
    text = _text(path)
    errors = re.findall(r"^NUNCAL error (.*)$", text, re.M)
    if errors:
        raise ReportError(f"{path}: {errors[0]}")
    return text


def tagged(path, names):
    """Values of 'NUNCAL name value' lines from one of the bench's openroad sessions; each name once."""
    text = _session(path)
    found = {}
    for name in names:
        values = re.findall(rf"^NUNCAL {re.escape(name)} (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ReportError(f"{path}: {len(values)} lines 'NUNCAL {name}', not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ReportError(f"{path}: NUNCAL {name} is {values[0]!r}, not a number") from None
    return found


def _number(path, line, word):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"{path}: {line!r} holds no finite number")
    return value


# NUNCAL input PORT SIDE ARRIVAL SLACK, in ns: one path from an input, setup (max) or hold (min),
# with the arrival at the port counted from the rising edge at the clk port
_INPUT = re.compile(r"^NUNCAL input (\S+) (max|min) (\S+) (\S+)\s*$")


def pin_window(path, ports):
    """Setup and hold that the ports need at their pins, in ns around the rising edge at the clk
    port, so that every path listed from them meets its check. A path still meets setup with a
    change at the pin its slack after its arrival there, and hold with one its slack before it,
    both counted from the launching edge: setup = period - (arrival + slack), hold = arrival - slack."""
    if not ports:
        raise ReportError(f"{path}: no port named")
    period = tagged(path, ["period_ns"])["period_ns"]
    setup = {port: [] for port in ports}
    hold = {port: [] for port in ports}
    for line in re.findall(r"^NUNCAL input\b.*$", _session(path), re.M):
        found = _INPUT.match(line)
        if not found:
            raise ReportError(f"{path}: unread line {line!r}")
        port, side, arrival, slack = found.groups()
        arrival, slack = _number(path, line, arrival), _number(path, line, slack)
        if port in setup and side == "max":
            setup[port].append(period - (arrival + slack))
        elif port in hold and side == "min":
            hold[port].append(arrival - slack)
    for side, times in (("max", setup), ("min", hold)):
        for port, values in times.items():
            if not values:
                raise ReportError(f"{path}: no {side} path from {port}")
    return max(max(values) for values in setup.values()), max(max(values) for values in hold.values())


# NUNCAL output PORT SIDE ARRIVAL, in ns from the rising edge at the clk port: one path to an output
_OUTPUT = re.compile(r"^NUNCAL output (\S+) (max|min) (\S+)\s*$")


def output_window(path, port):
    """Latest (max paths) and earliest (min paths) change at an output, in ns after the rising
    edge at the clk port."""
    arrivals = {"max": [], "min": []}
    for line in re.findall(r"^NUNCAL output\b.*$", _session(path), re.M):
        found = _OUTPUT.match(line)
        if not found:
            raise ReportError(f"{path}: unread line {line!r}")
        if found.group(1) == port:
            arrivals[found.group(2)].append(_number(path, line, found.group(3)))
    for side, values in arrivals.items():
        if not values:
            raise ReportError(f"{path}: no {side} path to {port}")
    return max(arrivals["max"]), min(arrivals["min"])


def total_power_w(path):
    """Total power in watts from OpenSTA's 'report_power -format json'."""
    try:
        data = json.loads(_text(path))
        total = float(data["Total"]["total"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no total power ({error})") from None
    if not total > 0:
        raise ReportError(f"{path}: total power {total} W")
    return total


_INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(", re.M)


def netlist_cells(path):
    """{cell name: count} of the instances in a flat gate-level Verilog netlist."""
    text = _text(path)
    if not re.search(r"^\s*module\s+\w+", text, re.M) or not re.search(r"^\s*endmodule", text, re.M):
        raise ReportError(f"{path}: not a Verilog module")
    cells = {}
    for master, _name in _INSTANCE.findall(text):
        if master in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        cells[master] = cells.get(master, 0) + 1
    if not cells:
        raise ReportError(f"{path}: no instances")
    return cells


def latch_cells(liberty_path):
    """Names of the Liberty cells that hold a latch group."""
    names = set()
    cell = None
    for line in _text(liberty_path).splitlines():
        found = re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', line)
        if found:
            cell = found.group(1)
        elif cell and re.match(r"\s*latch\s*\(", line):
            names.add(cell)
    if not names:
        raise ReportError(f"{liberty_path}: no latch cell found")
    return names


def clock_gate_check(netlist_path, liberty_path, gate="sg13g2_lgcp_1"):
    """The routed netlist must hold exactly one kit gating cell and no latch in its place."""
    cells = netlist_cells(netlist_path)
    latches = {name: count for name, count in cells.items() if name in latch_cells(liberty_path)}
    if cells.get(gate, 0) != 1:
        raise ReportError(f"{netlist_path}: {cells.get(gate, 0)} {gate}, not one")
    if latches:
        raise ReportError(f"{netlist_path}: latch cells {latches} where only {gate} should hold the enable")
    return cells


def main(argv):
    """Command line for run.sh: each prints its result or fails with exit code 1."""
    command, *args = argv
    try:
        if command == "violations":
            print(route_violations(*args))
        elif command == "tagged":
            path, *names = args
            values = tagged(path, names)
            print(" ".join(repr(values[name]) for name in names))
        elif command == "window":
            path, *ports = args
            print(" ".join(repr(round(value, 4)) for value in pin_window(path, ports)))
        elif command == "output":
            print(" ".join(repr(round(value, 4)) for value in output_window(*args)))
        elif command == "power_mw":
            print(repr(total_power_w(*args) * 1e3))
        elif command == "clock_gate":
            cells = clock_gate_check(*args)
            print(sum(cells.values()))
        else:
            raise ReportError(f"unknown command {command}")
    except (ReportError, TypeError) as error:
        print(f"flow/reports.py {command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
