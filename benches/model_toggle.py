"""Loaded toggle: the level dependence of an MSB transition with the outputs free to move."""

from pathlib import Path

from benches import model_params, model_row, stimulus
from measure.readers import read_wrdata
from measure.toggle import level_fit, toggle_error

TOGGLED = (1, 2, 3)
BACKGROUND = (0, 4, 8, 12)          # other MSB units on OUTP, units 4 upwards
PERIOD = 4e-9
FIRST_EDGE = 4.025e-9               # falling CLK edges at FIRST_EDGE + k PERIOD
LOAD_OHMS = 100.0
LOAD_FARADS = 2e-12


def edges():
    """(count, up edge, down edge, background edge or None) for each background count. Each
    count takes three edges: the toggle up, the toggle down, then the next background
    units onto OUTP."""
    schedule = []
    for number, count in enumerate(BACKGROUND):
        up = FIRST_EDGE + 3 * number * PERIOD
        last = number == len(BACKGROUND) - 1
        schedule.append((count, up, up + PERIOD, None if last else up + 2 * PERIOD))
    return schedule


def stop_time():
    return edges()[-1][2] + 3.7e-9


def data_source(changes, delay):
    """PWL of a data line that moves at the falling edges in changes, (edge, level) in order,
    one clock-to-output delay after the rising edge ahead of each."""
    points, level = ["0 0"], 0
    for edge, new in changes:
        start = edge - PERIOD / 2 - 25e-12 + delay
        points += [f"{start:.4e} {{{level}*vddd}}", f"{start + 80e-12:.4e} {{{new}*vddd}}"]
        level = new
    return f"PWL({' '.join(points)})"


def toggle_levels(delay):
    """Logic outputs of the deck: the toggled units pulse, the background units step up count
    by count and stay, the calibration word sits at 64."""
    schedule = edges()
    levels = {}
    for unit in TOGGLED:
        changes = []
        for _, up, down, _ in schedule:
            changes += [(up, 1), (down, 0)]
        levels[f"msb_d{unit}"] = data_source(changes, delay)
    for number, (count, _, _, background) in enumerate(schedule[:-1]):
        following = BACKGROUND[number + 1]
        for unit in range(4 + count, 4 + following):
            levels[f"msb_d{unit}"] = data_source([(background, 1)], delay)
    levels["cal_d6"] = 1
    return levels


def loaded_fixture():
    """The macro's outputs into the tone bench's loads, CLK at 250 MHz."""
    clock = (f"VCLK SCLK 0 PULSE(0 {{vddd}} 2n 50p 50p 1.95n {PERIOD:g})\n"
             f"RCLK SCLK CLK {stimulus.SOURCE_OHMS}")
    return model_params.fixture(clock, f"""* outputs into the tone bench's loads
ROUTP VDDA OUTP {LOAD_OHMS:g}
COUTP OUTP 0 {LOAD_FARADS:g}
ROUTN VDDA OUTN {LOAD_OHMS:g}
COUTN OUTN 0 {LOAD_FARADS:g}
""")


def toggle_deck(workdir, settings=""):
    """The ports deck's core and static logic in the same order, with the outputs loaded."""
    current = model_params.TRIM_NODE_CURRENT
    return model_params.header("Nuncal model parameters: loaded MSB toggle at four output levels",
                               settings) + f"""
.global nuncal_cmp_p nuncal_cmp_n
{model_params.ports_core()}
{model_params.static_macro(toggle_levels(model_params.clock_to_output()))}
{loaded_fixture()}
ICMP_N nuncal_cmp_n 0 {current:.6e}
ICMP_P nuncal_cmp_p 0 {current:.6e}
.control
set num_threads=1
save v(outp) v(outn)
tran 5p {stop_time():.4e} 0 20p
let level_p = v(outp)
let level_n = v(outn)
wrdata {workdir}/toggle.txt level_p level_n
.endc
.end
"""


def side_poles(values, count, toggled_on_p):
    """Each output's time constant in the model's terms for the sources on it: the load
    against the side's output conductance, and 2 pF with the core's capacitance with every
    source off and each source's own on that side."""
    on_p = set(range(4, 4 + count)) | (set(TOGGLED) if toggled_on_p else set())
    sources = [(kind, index, kind == "msb" and index in on_p or kind == "cal" and index == 6)
               for kind, index, _, _ in model_row.CELLS]
    poles = {}
    for side, index in (("p", 0), ("n", 1)):
        conductance, capacitance = 0.0, values["c_core_off", index] + LOAD_FARADS
        for kind, number, on_outp in sources:
            if on_outp == (side == "p"):
                conductance += values[f"g_{kind}", number]
                capacitance += values[f"c_{kind}_{side}", number]
        poles[side] = LOAD_OHMS / (1 + LOAD_OHMS * conductance) * capacitance
    return poles


def toggle_parameters(path, parameters):
    """The loaded toggle's join charge slope for MSB units beyond the step deck's, as model
    parameters (name, index, C/um/V), with the fits and the toggles for the log.

    A charge q on one output gives that output an area q r, and OUTN's charges take the
    spread with a minus sign, so in either direction the step deck's slopes give the toggle's
    area of V(OUTN) - V(OUTP) a slope of -r w (join slope + leave slope) per volt of spread.
    The new slope takes what the toggle shows beyond that."""
    values = {(name, index): value for name, index, value in parameters}
    delay = values["msb_delay", 0] + sum(values["msb_skew", u] for u in TOGGLED) / len(TOGGLED)
    record = read_wrdata(path, ["p", "n"])
    toggles = {"up": [], "down": []}
    for count, up, down, _ in edges():
        for direction, edge, on_p in (("up", up, True), ("down", down, False)):
            poles = side_poles(values, count, on_p)
            toggles[direction].append(toggle_error(record["time"], record["p"], record["n"], edge,
                                                   edge + delay, poles["p"], poles["n"], direction))
    width = len(TOGGLED) * model_params.MSB_SWITCH_UM
    entries, fits = [], {}
    for direction, join, leave in (("up", 0, 1), ("down", 1, 0)):
        fits[direction] = level_fit(toggles[direction])
        held = values["msb_q_join_slope", join] + values["msb_q_leave_slope", leave]
        entries.append(("msb_q_toggle_slope", join, -fits[direction].slope / (LOAD_OHMS * width) - held))
    return entries, fits, toggles


def write_log(path, entries, fits, toggles):
    """The toggles and fits behind the parameters, for the run's folder."""
    lines = ["direction level_v step_v area_vs delay_equivalent_s"]
    for direction, found in toggles.items():
        lines += [f"{direction} {t.level:.6f} {t.step:.6f} {t.area:.6e} {-t.area / t.step:.6e}" for t in found]
    for direction, fit in fits.items():
        lines.append(f"fit {direction} slope {fit.slope:.6e} intercept {fit.intercept:.6e} residual {fit.residual:.6e}")
    lines += [f"{name} {index} {value:.6e}" for name, index, value in entries]
    Path(path).write_text("\n".join(lines) + "\n")
