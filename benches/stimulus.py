"""Stimulus and fixture text shared by the Nuncal benches."""

import math
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

DATA_BITS = 10
EDGE = 50e-12           # data and control edges at the pins, on the clock edges
CLOCK_EDGE = 50e-12
SOURCE_OHMS = 50
NORMAL_PERIOD = 4e-9    # 250 MHz
TRIM_PERIOD = 50e-9     # 20 MHz

# codes of the transistor sweep: 0, 1023, both codes of each carry, the middle segment
SWEEP_CODES = sorted(set([0, 1023]
                         + [c for k in range(1, 16) for c in (64 * k - 1, 64 * k)]
                         + list(range(448, 512))))

MACRO_PINS = ("OUTP OUTN IREF CLK RST_N TRIM SCAN_EN SCAN_IN "
              + " ".join(f"DATA{b}" for b in range(DATA_BITS - 1, -1, -1))
              + " SCAN_OUT TRIM_DONE TRIM_FAULT VDDA VDDD 0")


def sine_codes(count, cycles, amplitude_dbfs=0.0):
    """Offset-binary codes of a sine, full scale 0..1023."""
    amplitude = 511.5 * 10 ** (amplitude_dbfs / 20)
    return [int(round(511.5 + amplitude * math.sin(2 * math.pi * cycles * n / count)))
            for n in range(count)]


def pwl(changes, initial=0, edge=EDGE):
    """PWL text for a logic signal: changes is a list of (time, level 0/1) in time order."""
    points = [f"0 {{{initial}*vddd}}"]
    level = initial
    for time, new in changes:
        if new == level:
            continue
        points.append(f"{time:.6e} {{{level}*vddd}}")
        points.append(f"{time + edge:.6e} {{{new}*vddd}}")
        level = new
    return "PWL(" + " ".join(points) + ")"


def data_sources(schedule):
    """DATA pin sources; schedule is a list of (time, code) in time order."""
    lines = []
    for bit in range(DATA_BITS):
        changes = [(time, (code >> bit) & 1) for time, code in schedule]
        lines.append(f"VDATA{bit} SDATA{bit} 0 {pwl(changes)}")
        lines.append(f"RDATA{bit} SDATA{bit} DATA{bit} {SOURCE_OHMS}")
    return "\n".join(lines)


def control_source(name, changes, initial=0):
    return f"V{name} S{name} 0 {pwl(changes, initial)}\nR{name} S{name} {name} {SOURCE_OHMS}"


def pin_sources(period, clock_delay, reset_end, data, trim=()):
    """CLK, RST_N, TRIM, the idle scan pins and DATA through the source resistance."""
    return "\n".join([
        clock_source(period, clock_delay),
        control_source("RST_N", [(reset_end, 1)]),
        control_source("TRIM", list(trim)),
        control_source("SCAN_EN", []),
        control_source("SCAN_IN", []),
        data_sources(data),
    ])


def clock_source(period, delay, stop=None):
    """CLK through the source resistance; rising edges at delay + k * period."""
    high = period / 2 - CLOCK_EDGE
    text = f"VCLK SCLK 0 PULSE(0 {{vddd}} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.6e} {period:.6e})"
    return text + f"\nRCLK SCLK CLK {SOURCE_OHMS}"


def fixture():
    """Supplies, reference current, output loads and the macro itself."""
    return f"""* supplies
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}

* reference current, with the output resistance and pin capacitance of a bench source
IREFS VDDA IREF 62.5u
RIREFS VDDA IREF 10Meg
CIREF IREF 0 2p

* baseband filter inputs
ROUTP VDDA OUTP 100
COUTP OUTP 0 2p
ROUTN VDDA OUTN 100
COUTN OUTN 0 2p

* macro
XDUT {MACRO_PINS} nuncal_macro
"""


def macro(plusargs=()):
    """The macro subcircuit with the logic in Icarus; plusargs go to the logic's vvp."""
    text = (ROOT / "spice/nuncal_macro.spice").read_text().replace("$ROOT", str(ROOT))
    if plusargs:
        vvp = f'sim_args=["{ROOT}/build/rtl/nuncal_logic_cosim.vvp"'
        if text.count(vvp) != 1:
            raise SystemExit("the macro's d_cosim model has no single sim_args entry to extend")
        text = text.replace(vvp, vvp + "".join(f' "{arg}"' for arg in plusargs))
    return text


def conditions(vdd, temp):
    """Supply and temperature of a run; placed after the header, they replace the corner's."""
    return f".temp {temp:g}\n.param vdd={vdd:g}\n.param vddd={vdd:g}"


def setting(name):
    """A value that sign-off passes to a bench script; a missing one stops the script."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set")
    return value
