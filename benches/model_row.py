"""Switching instant of every cell of the switch row alone, read at its output ports."""

import re
from pathlib import Path

import numpy as np

from measure.readers import read_wrdata
from measure.transition import BEFORE, SPAN, transition_fit

ROOT = Path(__file__).resolve().parent.parent

UNITS = 15
BITS = 6
CAL_BITS = 7

# (class, index, source port, data pin) in the row's order
CELLS = ([("msb", u, f"CM{u}", f"MSB_D{u}") for u in range(1, UNITS + 1)]
         + [("lsb", b, f"CL{b}", f"LSB_D{b}") for b in range(BITS)]
         + [("cal", b, f"CB{b}", f"CAL_D{b}") for b in range(CAL_BITS)])

# Falling CLK edges at FIRST_EDGE + k PERIOD. The first settles the row, the next QUIET ones
# move nothing and give the clock kick at the ports, which is taken off each cell's edge, and
# then each cell moves from OUTN to OUTP at an edge of its own and back at the next. The up
# step alone is read; the model has one instant a cell for both directions. Each cell returns
# to OUTN before the next one moves, because the clock kick at OUTP grows with the switches
# that are on there: with every moved cell left on OUTP the quiet edges' kick no longer
# matched, and the smallest cells read instants up to 0.6 ns early.
PERIOD = 4e-9
FIRST_EDGE = 4.025e-9
QUIET = 1
DATA_EDGE = 80e-12
GRID = 1e-12

# Each data line is driven through a resistor in place of the macro's kit buffer, because 28
# kit buffers made the deck half as long again. 2 kOhm lies between the buffer's output
# resistance near either rail at the slow corner (1.45 kOhm pulling down, 2.4 kOhm pulling up).
DATA_OHMS = 2e3


def edge(cell):
    """Falling-edge instant of a cell's up step; cell counts from 0 in CELLS."""
    return FIRST_EDGE + PERIOD * (1 + QUIET + 2 * cell)


def quiet_edges():
    return [FIRST_EDGE + PERIOD * (1 + k) for k in range(QUIET)]


def row_call():
    """The switch row's instance line of nuncal_core, continuation lines joined."""
    text = (ROOT / "spice/nuncal_core.spice").read_text()
    found = re.search(r"^XROW\b.*(?:\n\+.*)*", text, re.M)
    if not found:
        raise ValueError("nuncal_core has no XROW instance")
    return " ".join(line.lstrip("+").strip() for line in found.group(0).splitlines())


def row_deck(workdir, head, currents, data_delay):
    """The switch row with a bench current sink at each source port (currents maps a port
    to amperes), outputs and trim nodes held by sources and CLK at 250 MHz. head is the deck's
    title and header text."""
    missing = [port for _, _, port, _ in CELLS if port not in currents]
    if missing:
        raise ValueError(f"no sink current for {missing}")
    fields = row_call().split()
    pins = fields[1:-1]
    held = [pin for pin in pins if pin not in {port for _, _, port, _ in CELLS}
            and pin not in {data for _, _, _, data in CELLS}]

    lines = ["* sinks"]
    lines += [f"ISINK_{port} {port} VSS {currents[port]:.6e}" for _, _, port, _ in CELLS]
    lines.append("* data, one cell a clock edge, one clock-to-output delay after the rising edge")
    for number, (_, _, _, data) in enumerate(CELLS):
        start = edge(number) - FIRST_EDGE + 2e-9 + data_delay
        stop = start + PERIOD
        lines.append(f"VS_{data} S_{data} VSS PWL(0 0 {start:.4e} 0 {start + DATA_EDGE:.4e} {{vddd}} "
                     f"{stop:.4e} {{vddd}} {stop + DATA_EDGE:.4e} 0)")
        lines.append(f"RS_{data} S_{data} {data} {DATA_OHMS:g}")
    levels = {"OUTP": "{vdd - 0.1}", "OUTN": "{vdd - 0.1}", "TRIMP": "{vdd - 0.2}", "TRIMN": "{vdd - 0.2}",
              "VDDD": "{vddd}", "VSS": "0", "CLK": None, "STROBE": None}
    lines.append("* held pins: outputs, trim nodes, supplies, trim and mode inputs low")
    for pin in held:
        level = levels.get(pin, "0")
        if level is not None:
            lines.append(f"VH_{pin} {pin} 0 {level}")
    stop = edge(len(CELLS) - 1) + PERIOD + SPAN[1] + 0.2e-9
    body = "\n".join(lines)
    return head + f"""
{body}
* clock
VCLK SCLK 0 PULSE(0 {{vddd}} 2n 50p 50p 1.95n {PERIOD:.4e})
RCLK SCLK CLK 50
{" ".join(fields)}
.control
set num_threads=1
save i(vh_outp) i(vh_outn)
tran 5p {stop:.4e} 0 20p
let drawn_p = -i(vh_outp)
let drawn_n = -i(vh_outn)
wrdata {workdir}/row.txt drawn_p drawn_n
.endc
.end
"""


def kick_removed(time, drawn, instant, reference):
    """The record around one edge on the 1 ps grid, less the quiet edges' mean record."""
    offsets = np.arange(BEFORE[0] - 0.1e-9, SPAN[1] + 0.1e-9, GRID)
    return instant + offsets, np.interp(instant + offsets, time, drawn) - reference


def row_instants(path):
    """Switching instant of each cell after its falling CLK edge, the mean of the half-way
    crossings of both ports at its step, with the quiet edges' record taken off each;
    {(class, index): seconds}."""
    record = read_wrdata(path, ["p", "n"])
    time = record["time"]
    offsets = np.arange(BEFORE[0] - 0.1e-9, SPAN[1] + 0.1e-9, GRID)
    if time[0] > quiet_edges()[0] + offsets[0] or time[-1] < edge(len(CELLS) - 1) + offsets[-1]:
        raise ValueError("the row record does not cover every edge")
    reference = {side: np.mean([np.interp(quiet + offsets, time, record[side]) for quiet in quiet_edges()], axis=0)
                 for side in ("p", "n")}

    instants = {}
    for number, (kind, index, _, _) in enumerate(CELLS):
        delays = []
        for side in ("p", "n"):
            grid, drawn = kick_removed(time, record[side], edge(number), reference[side])
            fit = transition_fit(grid, drawn, edge(number))
            if (fit.after > fit.before) != (side == "p"):
                raise ValueError(f"{kind} {index}: OUT{side.upper()} moves the wrong way at its step")
            delays.append(fit.delay)
        instants[kind, index] = sum(delays) / len(delays)
    return instants


def row_skews(instants, weights, step_units):
    """Each cell's instant less its class reference, as model parameters (name, index, s).
    The reference is what the step deck's class delay stands for: the mean of the MSB units
    that it moves (1 to step_units), and for the LSB bits and the calibration DAC, whose cells
    share the LSB delay in the model, the LSB bits' mean weighted by current (weights), as
    their summed step is."""
    msb = [instants["msb", u] for u in range(1, step_units + 1)]
    msb_reference = sum(msb) / len(msb)
    lsb_reference = (sum(weights[b] * instants["lsb", b] for b in range(BITS))
                     / sum(weights[b] for b in range(BITS)))
    entries = [("msb_skew", u, instants["msb", u] - msb_reference) for u in range(1, UNITS + 1)]
    entries += [("lsb_skew", b, instants["lsb", b] - lsb_reference) for b in range(BITS)]
    entries += [("cal_skew", b, instants["cal", b] - lsb_reference) for b in range(CAL_BITS)]
    return entries
