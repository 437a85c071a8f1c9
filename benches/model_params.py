"""Parameters of the real-number model from transistor runs at the bench's corner and seed.

The ports deck is the linearity bench's netlist with the logic replaced by static levels and
a zero-volt source in every wire from a source to its switch row or trim node, so each
current is read at a port and every device keeps its place in the netlist, and with it its
mismatch draw.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model_row, model_toggle, stimulus  # noqa: E402
from measure.readers import read_figures, read_wrdata  # noqa: E402
from measure.transition import transition_fit  # noqa: E402

UNITS = 15
BITS = 6
CAL_BITS = 7
UNIT_CURRENT = 2e-3 / 1024
TRIM_NODE_CURRENT = 80 * UNIT_CURRENT      # REF and pedestal, the balance point of a search
MSB_SWITCH_UM = 16.0

# source ports between the array or the calibration DAC and the switch row, in the row's order
SOURCE_PORTS = [port for _, _, port, _ in model_row.CELLS]

# Logic outputs into the kit buffers, in the macro's order
LOGIC_OUTPUTS = ([f"msb_d{u}" for u in range(15, 0, -1)] + [f"msb_t{u}" for u in range(15, 0, -1)]
                 + [f"lsb_d{b}" for b in range(5, -1, -1)] + ["lsb_t"]
                 + [f"cal_d{b}" for b in range(6, -1, -1)] + [f"cal_t{b}" for b in range(6, -1, -1)]
                 + ["cmp_en", "cmp_chop", "trim_done", "trim_fault", "scan_out"])


def static_macro(levels):
    """nuncal_macro with each logic output held by a source; levels maps a name to 0, 1 or a PWL."""
    unknown = set(levels) - set(LOGIC_OUTPUTS)
    if unknown:
        raise ValueError(f"not logic outputs: {sorted(unknown)}")
    text = (ROOT / "spice/nuncal_macro.spice").read_text()
    kept = []
    for line in text.splitlines():
        first = line.split()[0].upper() if line.split() else ""
        if first.startswith(("ACLKIN", "AIN", "ALOGIC", "AOUT")) or line.startswith(".model nuncal_"):
            continue
        kept.append(line)
    # the sources go ahead of the buffers; the buffers and the core keep their order
    first_buffer = next(k for k, line in enumerate(kept) if line.startswith("XBUF_"))
    sources = ["* logic outputs held by sources"]
    for name in LOGIC_OUTPUTS:
        level = levels.get(name, 0)
        value = f"{{{level}*vddd}}" if isinstance(level, (int, float)) else level
        sources.append(f"VQ_{name.upper()} q_{name} VSS {value}")
    return "\n".join(kept[:first_buffer] + sources + kept[first_buffer:]) + "\n"


def ports_core():
    """nuncal_core with a zero-volt source in each source's wire to the switch row, same
    instances, same order. The whole source current passes the switch that is on, so the
    current at its common-source port is the current that the output receives."""
    lines = []
    for line in (ROOT / "spice/nuncal_core.spice").read_text().splitlines():
        fields = line.split()
        name = fields[0].upper() if fields else ""
        if name == "XARRAY":
            fields[fields.index("TRIMN")] = "TRIMN_DUMMY"
            fields[1:22] = [f"A_{port}" for port in fields[1:22]]
            lines.append(" ".join(fields))
            lines += [f"VAM_{port} A_{port} {port} 0" for port in SOURCE_PORTS[:UNITS + BITS]]
            lines.append("VAM_DUMMY TRIMN_DUMMY TRIMN 0")
        elif name == "XCALDAC":
            fields[fields.index("OUTN")] = "N_QUARTER"
            fields[fields.index("TRIMN")] = "TRIMN_PEDESTAL"
            fields[1:8] = [f"A_{port}" for port in fields[1:8]]
            lines.append(" ".join(fields))
            lines += [f"VAM_{port} A_{port} {port} 0" for port in SOURCE_PORTS[UNITS + BITS:]]
            lines.append("VAM_QUARTER N_QUARTER OUTN 0")
            lines.append("VAM_PEDESTAL TRIMN_PEDESTAL TRIMN 0")
        elif name == "XCMP":
            fields[1:3] = ["nuncal_cmp_p", "nuncal_cmp_n"]
            lines.append(" ".join(fields))
        elif line.startswith(".ends"):
            lines.append("* trim nodes held near their trim level")
            lines.append("VTRIMP_HOLD TRIMP VSS {vdd - 0.2}")
            lines.append("VTRIMN_HOLD TRIMN VSS {vdd - 0.2}")
            lines.append(line)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def header(title, settings=""):
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
{settings}
.include {os.environ['SIGNOFF_NETLIST']}
"""


MACRO_CALL = ("XDUT OUTP OUTN IREF CLK RST_N TRIM SCAN_EN SCAN_IN "
              + " ".join(f"DATA{b}" for b in range(9, -1, -1))
              + " SCAN_OUT TRIM_DONE TRIM_FAULT VDDA VDDD 0 nuncal_macro")


HELD_LEVEL = "DC {vdd - 0.1} AC 0"


def fixture(clock, outputs):
    """Supplies, IREF, the given output circuit, the clock and the idle pins at 0."""
    pins = MACRO_CALL.split()
    for index in range(5, 18):
        pins[index] = "0"
    return f"""* supplies and reference
VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
IREFS VDDA IREF 62.5u
RIREFS VDDA IREF 10Meg
CIREF IREF 0 2p

{outputs}
* clock; RST_N, TRIM, the scan pins and DATA reach nothing once the logic is replaced
{clock}
{" ".join(pins)}
"""


def held_fixture(clock, outp=HELD_LEVEL, outn=HELD_LEVEL):
    """The fixture with the outputs held by sources (a level each, as a source value), which
    read the port currents."""
    return fixture(clock, f"""* outputs held by sources, which read the port currents
VOUTP OUTP 0 {outp}
VOUTN OUTN 0 {outn}
""")


def ports_netlist(levels):
    """The ports deck's circuit; the capacitance deck builds the same one, so both draw the
    same mismatch."""
    return f"""
.global nuncal_cmp_p nuncal_cmp_n
{ports_core()}
{static_macro(levels)}
{held_fixture("VCLK CLK 0 {vddd}")}
* comparator inputs: TRIMN's balance current on both, TRIMP's swept
ICMP_N nuncal_cmp_n 0 {TRIM_NODE_CURRENT:.6e}
ICMP_P nuncal_cmp_p 0 DC {TRIM_NODE_CURRENT:.6e}
"""


PORTS_LEVELS = {name: 1 for name in LOGIC_OUTPUTS if name.startswith(("msb_d", "lsb_d", "cal_d", "cmp_en"))}


def ports_deck(settings="", operating_point=None):
    """Every source on OUTP at two output levels, the trim load, the comparator's balance and
    the output capacitance of both sides. With operating_point, the first operating point is
    written to that file for the capacitance deck."""
    readout = []
    for level in ("high", "low"):
        for port in SOURCE_PORTS:
            readout.append(f"let current = -i(v.xdut.xcore.vam_{port.lower()})")
            readout.append(f'echo "{port.lower()}_{level} = $&current"')
        for extra in ("dummy", "quarter", "pedestal"):
            readout.append(f"let current = -i(v.xdut.xcore.vam_{extra})")
            readout.append(f'echo "{extra}_{level} = $&current"')
    high, low = readout[:len(readout) // 2], readout[len(readout) // 2:]
    newline = "\n"
    written = f"wrnodev {operating_point}" if operating_point else ""
    return (header("Nuncal model parameters: source currents at ports", settings)
            + ports_netlist(PORTS_LEVELS) + f"""
.control
set num_threads=1
op
{written}
let level = v(outp)
set high_level = "$&level"
echo "v_high = $&level"
{newline.join(high)}
let load_a = (v(vdda) - v(xdut.xcore.xcmp.loada)) / {TRIM_NODE_CURRENT:.6e}
echo "r_trim = $&load_a"
let level = v(outp) - 0.1
alter voutp dc = $&level
alter voutn dc = $&level
op
let level = v(outp)
echo "v_low = $&level"
{newline.join(low)}

* comparator balance: TRIMP current at which the preamplifier outputs cross
dc icmp_p {TRIM_NODE_CURRENT - 6e-6:.6e} {TRIM_NODE_CURRENT + 6e-6:.6e} 100n
let preamp = v(xdut.xcore.xcmp.pre_p) - v(xdut.xcore.xcmp.pre_m)
meas dc balance_current when preamp=0 cross=1

* output capacitance at 100 MHz, one side at a time
alter voutp dc = $high_level
alter voutn dc = $high_level
alter voutp acmag = 1
ac lin 1 100meg 100meg
let c_side = imag(-i(voutp)) / (2 * 3.141592653589793 * 1e8)
let c_value = mean(c_side)
echo "c_core_p = $&c_value"
alter voutp acmag = 0
alter voutn acmag = 1
ac lin 1 100meg 100meg
let c_side = imag(-i(voutn)) / (2 * 3.141592653589793 * 1e8)
let c_value = mean(c_side)
echo "c_core_n = $&c_value"
.endc
.end
""")


def capacitance_deck(operating_point, settings=""):
    """The ports deck's circuit, every source on OUTP at the upper output level, reading an
    output's capacitance at 100 MHz as one source at a time moves: each source alone onto
    OUTN, then every source onto OUTN and each alone back onto OUTP.

    Each ac analysis finds its operating point afresh. From a cold start that takes gmin
    stepping and about 3 s at the slow corner on the extracted netlist, so the deck starts
    every one from the ports deck's operating point (written by wrnodev), which takes it to
    0.5 to 1.3 s."""
    guesses = []
    for line in Path(operating_point).read_text().splitlines():
        if line.startswith(".ic "):
            guesses.append(".nodeset " + line[len(".ic "):])
    if not guesses:
        raise ValueError(f"{operating_point} holds no node voltages")
    omega = "(2 * 3.141592653589793 * 1e8)"
    data = {port: pin.lower() for _, _, port, pin in model_row.CELLS}

    def move(port, level):
        return f"alter v.xdut.vq_{data[port]} dc = {level}"

    def reading(name, side):
        return ["ac lin 1 100meg 100meg", f"let c_value = mean(imag(-i(vout{side})) / {omega})",
                f'echo "{name} = $&c_value"']

    steps = ["alter voutn acmag = 1"] + reading("c_off_n", "n")
    for port in SOURCE_PORTS:
        steps += [move(port, 0)] + reading(f"c_{port.lower()}_n", "n") + [move(port, "$logic_high")]
    steps += ["alter voutn acmag = 0", "alter voutp acmag = 1"]
    steps += [move(port, 0) for port in SOURCE_PORTS] + reading("c_off_p", "p")
    for port in SOURCE_PORTS:
        steps += [move(port, "$logic_high")] + reading(f"c_{port.lower()}_p", "p") + [move(port, 0)]
    newline = "\n"
    return (header("Nuncal model parameters: each source's capacitance at the outputs", settings)
            + ports_netlist(PORTS_LEVELS) + f"""
* the ports deck's operating point, every source on OUTP
{newline.join(guesses)}
.control
set num_threads=1
op
let level = v(vddd)
set logic_high = "$&level"
{newline.join(steps)}
.endc
.end
""")


# Step deck: three units from OUTN to OUTP at one falling CLK edge and back at the next, then
# the six LSB bits the same way, at 250 MHz with the outputs held by sources, so the port
# currents show each edge's delay and charge. A tone moves 2.8 units a sample on average (0 to
# 5), and a unit's charge per um is 6 to 12% larger in a step of 3 units than in one of all
# 15, so the step moves 3. It runs twice: first with OUTP held SPREAD above OUTN, then with
# OUTN held SPREAD above OUTP, about the tone's own swing, because a source's charge into the
# side it joins grows as that side sits below the other (the mean of the two runs is the
# charge with both outputs at one level, their difference the slope). Rising CLK edges at
# 2 ns + k 4 ns; the drivers pass the data at the falling edge after it moves.
STEP_UNITS = 3
SPREAD = 0.14
PHASE = 20e-9                                   # the second run's edges come this much later
MSB_UP_EDGE, MSB_DOWN_EDGE = 4.025e-9, 8.025e-9
LSB_UP_EDGE, LSB_DOWN_EDGE = 12.025e-9, 16.025e-9
STEP_STOP = 2 * PHASE
LSB_SWITCH_UM = 0.25 * 63


def clock_to_output():
    """The logic's clock-to-output delay in s, read from the macro's clock bridge."""
    text = (ROOT / "spice/nuncal_macro.spice").read_text()
    found = re.search(r"nuncal_clock_in adc_bridge\(.*rise_delay=([0-9.]+)p", text)
    if not found:
        raise ValueError("the macro's clock bridge gives no rise_delay in ps")
    return float(found.group(1)) * 1e-12


def step_deck(workdir, settings=""):
    edge = 80e-12
    delay = clock_to_output()

    def pulses(up, down):
        """Data high from up to down in each of the two runs."""
        points = ["0 0"]
        for start in (0.0, PHASE):
            points += [f"{start + up:.4e} 0", f"{start + up + edge:.4e} {{vddd}}",
                       f"{start + down:.4e} {{vddd}}", f"{start + down + edge:.4e} 0"]
        return f"PWL({' '.join(points)})"

    def held(sign):
        """An output SPREAD/2 above the middle level in the first run (sign +1) and as much
        below it in the second, moved over 0.5 ns between the runs."""
        first, second = (f"{{vdd - {0.1 - run_sign * SPREAD / 2:.4g}}}" for run_sign in (sign, -sign))
        return f"PWL(0 {first} {PHASE:.4e} {first} {PHASE + 0.5e-9:.4e} {second})"

    # data leave the logic one clock-to-output delay after the rising edge
    levels = {f"msb_d{u}": pulses(2e-9 + delay, 6e-9 + delay) for u in range(1, STEP_UNITS + 1)}
    levels.update({f"lsb_d{b}": pulses(10e-9 + delay, 14e-9 + delay) for b in range(BITS)})
    levels["cal_d6"] = 1
    clock = ("VCLK SCLK 0 PULSE(0 {vddd} 2n 50p 50p 1.95n 4n)\n"
             f"RCLK SCLK CLK {stimulus.SOURCE_OHMS}")
    return header("Nuncal model parameters: MSB and LSB steps with the outputs held", settings) + f"""
.include {ROOT}/spice/nuncal_core.spice
{static_macro(levels)}
{held_fixture(clock, held(+1), held(-1))}
.control
set num_threads=1
save i(voutp) i(voutn)
tran 5p {STEP_STOP:.4e} 0 20p
let drawn_p = -i(voutp)
let drawn_n = -i(voutn)
wrdata {workdir}/step.txt drawn_p drawn_n
.endc
.end
"""


def class_charges(time, record, up_edge, down_edge, width):
    """Delay of one class of switches, and its charge per um into each output as a source
    joins it and as a source leaves it, at both outputs' middle level and as a slope with the
    output's level above the other's, all against one switching instant, as in the model.
    At the up edge the sources join OUTP and leave OUTN; at the down edge the reverse. The
    first run has OUTP SPREAD above OUTN, the second OUTN SPREAD above OUTP."""
    edges = {(run, "up"): run * PHASE + up_edge for run in (0, 1)}
    edges.update({(run, "down"): run * PHASE + down_edge for run in (0, 1)})
    fits = {(side, key): transition_fit(time, record[side], instant)
            for side in ("p", "n") for key, instant in edges.items()}
    for run in (0, 1):
        if not (fits["p", (run, "up")].after > fits["p", (run, "up")].before
                and fits["n", (run, "up")].after < fits["n", (run, "up")].before):
            raise ValueError("the step record moves the wrong way at an up edge")
    delay = sum(fit.delay for fit in fits.values()) / len(fits)

    def charge(side, run, edge):
        return transition_fit(time, record[side], edges[run, edge], step_delay=delay).charge / width

    entries = {}
    for kind, index, side, edge in (("q_join", 0, "p", "up"), ("q_leave", 1, "n", "up"),
                                    ("q_join", 1, "n", "down"), ("q_leave", 0, "p", "down")):
        # the output's level above the other's: +SPREAD for OUTP in the first run
        above = SPREAD if index == 0 else -SPREAD
        first, second = charge(side, 0, edge), charge(side, 1, edge)
        entries[kind, index] = 0.5 * (first + second)
        entries[f"{kind}_slope", index] = (first - second) / (2 * above)
    return delay, entries


def step_charges(path):
    """Delays and charges of the MSB and LSB switch classes from the step deck's record, as
    (name, index, value) entries; index 0 is OUTP and 1 is OUTN."""
    record = read_wrdata(path, ["p", "n"])
    time = record["time"]
    entries = []
    for name, up, down, width in (("msb", MSB_UP_EDGE, MSB_DOWN_EDGE, STEP_UNITS * MSB_SWITCH_UM),
                                  ("lsb", LSB_UP_EDGE, LSB_DOWN_EDGE, LSB_SWITCH_UM)):
        delay, charges = class_charges(time, record, up, down, width)
        entries.append((f"{name}_delay", 0, delay))
        entries += [(f"{name}_{kind}", index, value) for (kind, index), value in charges.items()]
    return entries


# Comparator noise: the block estimate from .noise, on the comparator alone
def noise_deck(settings=""):
    # KLU gives .noise no result, so this deck names Sparse whatever the configuration's solver.
    text = (ROOT / "benches/blocks/comparator_noise.spice").read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".options")]
    return (header("Nuncal model parameters: comparator noise estimate", settings) + ".options sparse\n"
            + "\n".join(body) + "\n")


def run_ngspice(workdir, name, deck):
    """Runs one deck and returns its standard output. ngspice's notes go to standard error
    unbuffered and split a buffered output line where they land, so the two are kept apart."""
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    log_path = Path(workdir) / f"{name}.log"
    notes_path = Path(workdir) / f"{name}.err"
    with log_path.open("w") as log, notes_path.open("w") as notes:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=log,
                                stderr=notes).returncode
    output = log_path.read_text(errors="replace")
    errors = [line for line in (output + notes_path.read_text(errors="replace")).splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "aborted" in line
              or "Timestep too small" in line or "failed" in line.lower()]
    if status != 0 or errors:
        raise RuntimeError(f"{name}: ngspice failed: {errors[:3] or status}")
    return output


def port_parameters(output):
    """Model parameters from the ports deck's log."""
    cells = [(f"i_{kind}", index, port.lower()) for kind, index, port, _ in model_row.CELLS]
    extras = [("i_dummy", 0, "dummy"), ("i_quarter", 0, "quarter"), ("i_pedestal", 0, "pedestal")]
    names = ["v_high", "v_low", "r_trim", "balance_current", "c_core_p", "c_core_n"]
    names += [f"{cell}_{level}" for _, _, cell in cells + extras for level in ("high", "low")]
    figures = read_figures(output, required=names)

    v_high, v_low = figures["v_high"], figures["v_low"]
    if not v_high - v_low > 0.05:
        raise ValueError(f"output levels {v_high:g} and {v_low:g} V are too close for a slope")
    parameters = [("v_reference", 0, v_high)]
    for kind, index, cell in cells + extras:
        high, low = figures[f"{cell}_high"], figures[f"{cell}_low"]
        if not 0 < high < 1e-3:
            raise ValueError(f"{cell} draws {high:g} A at the ports")
        parameters.append((kind, index, high))
        if kind in ("i_msb", "i_lsb", "i_cal"):
            parameters.append(("g" + kind[1:], index, (high - low) / (v_high - v_low)))
    parameters.append(("r_trim", 0, figures["r_trim"]))
    parameters.append(("offset_current", 0, figures["balance_current"] - TRIM_NODE_CURRENT))
    core = 0.5 * (figures["c_core_p"] + figures["c_core_n"])
    if not 0 < core < 2e-12:
        raise ValueError(f"core output capacitance {core:g} F is out of range")
    parameters.append(("c_core", 0, core))
    return parameters


def source_capacitances(output):
    """Each output's capacitance with every source on the other side, and each source's on
    minus off capacitance on either side, from the capacitance deck's log. Index 0 of
    c_core_off is OUTP, 1 is OUTN."""
    cells = [(kind, index, port.lower()) for kind, index, port, _ in model_row.CELLS]
    names = ["c_off_p", "c_off_n"] + [f"c_{cell}_{side}" for _, _, cell in cells for side in ("p", "n")]
    figures = read_figures(output, required=names)
    off = {"p": figures["c_off_p"], "n": figures["c_off_n"]}
    for side, value in off.items():
        if not 0 < value < 2e-12:
            raise ValueError(f"OUT{side.upper()} reads {value:g} F with every source off it")

    entries = [("c_core_off", 0, off["p"]), ("c_core_off", 1, off["n"])]
    for kind, index, cell in cells:
        for side in ("p", "n"):
            step = figures[f"c_{cell}_{side}"] - off[side]
            if not abs(step) < 50e-15:
                raise ValueError(f"{cell} moves OUT{side.upper()} by {step:g} F")
            entries.append((f"c_{kind}_{side}", index, step))
    return entries


def same_circuit(ports_output, capacitances):
    """The capacitance deck starts from the ports deck's operating point and must read OUTN
    with every source on OUTP as the ports deck did; a difference means another circuit or
    another operating point."""
    ports = read_figures(ports_output, required=["c_core_n"])["c_core_n"]
    ours = next(value for name, index, value in capacitances if (name, index) == ("c_core_off", 1))
    if not abs(ours - ports) < 0.1e-15:
        raise ValueError(f"the capacitance deck reads OUTN as {ours:g} F, the ports deck as {ports:g} F")


def write_parameters(path, parameters, vdda, changes=()):
    """The model's parameter file; the loads are the bench's 100 ohm and 2 pF. changes are
    (name, index, value) entries that replace measured ones. With each source's capacitance
    measured, c_p and c_n hold every source off that side; without, the mean of both sides."""
    values = {(name, index): value for name, index, value in list(parameters) + list(changes)}
    core = values.pop(("c_core", 0))
    off = [values.pop(("c_core_off", side), None) for side in (0, 1)]
    if None in off:
        off = [core, core]
    lines = [f"{name} {index} {value:.9e}" for (name, index), value in values.items()]
    lines += [f"vdda 0 {vdda:.9e}", "r_load 0 1.0e2", f"c_p 0 {2e-12 + off[0]:.9e}", f"c_n 0 {2e-12 + off[1]:.9e}"]
    Path(path).write_text("\n".join(lines) + "\n")


def measure_parameters(workdir, path, settings="", vdda=None, charges=True, noise=True):
    """Runs the ports deck, with charges the step deck, the switch row's deck and the loaded
    toggle and with noise the noise deck, in workdir and writes the model's parameter file.
    With charges the capacitance deck also reads each source's capacitance. Without them the
    model has no transition charge, one delay per class, one capacitance for both outputs and
    no comparator noise."""
    workdir = Path(workdir)
    vdda = float(stimulus.setting("SIGNOFF_VDD")) if vdda is None else vdda
    operating_point = workdir / "ports_op.txt"
    output = run_ngspice(workdir, "ports", ports_deck(settings, operating_point if charges else None))
    parameters = port_parameters(output)
    if charges:
        capacitances = source_capacitances(run_ngspice(workdir, "capacitance",
                                                       capacitance_deck(operating_point, settings)))
        same_circuit(output, capacitances)
        parameters += capacitances
        run_ngspice(workdir, "step", step_deck(workdir, settings))
        parameters += step_charges(workdir / "step.txt")
        values = {(name, index): value for name, index, value in parameters}
        currents = {port: values[f"i_{cell}", index] for cell, index, port, _ in model_row.CELLS}
        run_ngspice(workdir, "row", model_row.row_deck(
            workdir, header("Nuncal model parameters: switch row, one cell a clock edge", settings),
            currents, clock_to_output()))
        weights = {b: values["i_lsb", b] for b in range(BITS)}
        parameters += model_row.row_skews(model_row.row_instants(workdir / "row.txt"), weights, STEP_UNITS)
        run_ngspice(workdir, "toggle", model_toggle.toggle_deck(workdir, settings))
        entries, fits, toggles = model_toggle.toggle_parameters(workdir / "toggle.txt", parameters)
        model_toggle.write_log(workdir / "toggle_fit.txt", entries, fits, toggles)
        parameters += entries
    if noise:
        # the noise deck prints its intermediate figures twice, so only its result line is read
        noise_log = run_ngspice(workdir, "noise", noise_deck(settings))
        figures = read_figures("\n".join(line for line in noise_log.splitlines() if line.startswith("total_rms")),
                               required=["total_rms"])
        r_trim = next(value for name, _, value in parameters if name == "r_trim")
        parameters.append(("noise_current", 0, figures["total_rms"] / r_trim))
    write_parameters(path, parameters, vdda)
    return parameters
