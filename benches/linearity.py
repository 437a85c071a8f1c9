"""Linearity bench: untrimmed sweep, a trim with the logic cosimulated, trimmed sweep."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model_params, stimulus  # noqa: E402
from benches.model_run import run_model, write_codes  # noqa: E402
from measure.figures import print_figure  # noqa: E402
from measure.linearity import endpoint_inl_dnl, mean_carry_dnl, write_table  # noqa: E402
from measure.model_records import sweep_levels  # noqa: E402
from measure.readers import read_wrdata  # noqa: E402
from measure.spectrum import period_average  # noqa: E402

PERIOD = stimulus.TRIM_PERIOD
CLOCK_DELAY = PERIOD / 2        # rising edges at 25 ns + k * 50 ns; data moves on the k * 50 ns marks
RESET_END = 2 * PERIOD
TRIM_ALLOWANCE = 152            # cycles from TRIM to the trimmed sweep; a trim takes 145
CODES = stimulus.SWEEP_CODES

# The untrimmed sweep holds the end codes and both codes of every carry. Inside a segment the
# calibration word does not change, so the middle segment adds nothing untrimmed that the
# trimmed sweep does not show, and leaving it out saves a fifth of the run.
UNTRIMMED_CODES = [code for code in CODES if code in (0, 1023) or code % 64 in (0, 63)]
WORD_LSB = 0.25                 # one calibration word of the one-sided search, in LSB of the output step
SEARCH_TOLERANCE = 1            # words between a model search and the transistor search


def schedule(start, codes):
    """DATA changes of one sweep starting at time start, and the sample window of each code."""
    changes = [(start + i * PERIOD, code) for i, code in enumerate(codes)]
    # code i is registered, decoded, and passed by the drivers at the falling edge two cycles on
    windows = [start + (i + 3) * PERIOD - 12e-9 for i in range(len(codes))]
    return changes, windows


def cosim_deck(title, sources, control, settings="", plusargs=()):
    """A deck of the macro with its logic cosimulated; settings follow the corner's header."""
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
{settings}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/nuncal_core.spice
{stimulus.macro(plusargs)}
{stimulus.fixture()}
* pins
{sources}

.control
set num_threads=1
set xtrtol=7
{control}
.endc
.end
"""


def build_deck(workdir, tstep=1e-9):
    first_start = RESET_END + PERIOD
    first, first_windows = schedule(first_start, UNTRIMMED_CODES)
    trim_at = first_start + (len(UNTRIMMED_CODES) + 3) * PERIOD
    second_start = trim_at + TRIM_ALLOWANCE * PERIOD
    second, second_windows = schedule(second_start, CODES)
    stop = second_start + (len(CODES) + 3) * PERIOD

    title = f"Nuncal linearity at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED', '?')}"
    sources = stimulus.pin_sources(PERIOD, CLOCK_DELAY, RESET_END, first + [(trim_at, 512)] + second,
                                   [(trim_at, 1)])
    control = f"""save v(outp) v(outn) v(trim) v(trim_done) v(trim_fault)
tran {tstep:.3e} {stop:.6e}
wrdata {workdir}/linearity.txt v(outn)-v(outp) v(trim) v(trim_done) v(trim_fault)"""
    deck = cosim_deck(title, sources, control)
    return deck, first_windows, second_windows, trim_at, second_start


def simulate(workdir, name, build):
    """Runs the deck that build(tstep) gives in workdir; returns the log, attempts and reversals."""
    # ngspice sometimes stops with "timestep too small, cause unrecorded" just as the logic's
    # outputs change, a fault of the logic bridge rather than of the circuit. A run that stops
    # is tried again with a slightly shorter step, which takes another numerical path; three
    # attempts at most, and the count is printed.
    for attempt, tstep in enumerate((1e-9, 0.95e-9, 0.9e-9), start=1):
        deck_path = workdir / f"{name}.sp"
        deck_path.write_text(build(tstep))
        log_path = workdir / f"{name}_{attempt}.log"
        with log_path.open("w") as log:
            status = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        output = log_path.read_text(errors="replace")
        stopped = "timestep too small" in output.lower() and "cause unrecorded" in output
        if not stopped:
            break
        print(f"{name}: attempt {attempt} stopped with 'timestep too small, cause unrecorded'")

    # The Icarus bridge reports a step that ngspice took back after the logic had seen it as
    # "time reversal"; the logic then runs up to 0.1 ns ahead for that step and the run goes
    # on. We count those and fail on anything else.
    reversals = len(re.findall(r"^Error: time reversal", output, re.M))
    errors = [line for line in output.splitlines()
              if line.startswith("Error") and "time reversal" not in line]
    if status != 0 or errors or "aborted" in output or "Simulation interrupted" in output:
        print(output[-3000:])
        raise SystemExit(f"{name}: ngspice failed")
    return output, attempt, reversals


def saturated_count(searches, words):
    """Words clamped or at an end of the calibration DAC, and searches that ended at one."""
    saturated = sum(1 for value, clamped in words.values() if clamped or value in (1, 127))
    return saturated + sum(1 for code in searches if code in (0, 127))


def crossing(time, values, level, after=0.0):
    for k in range(1, len(time)):
        if time[k] > after and values[k - 1] < level <= values[k]:
            return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])
    return None


def sweep(record, windows, codes):
    values = []
    for start in windows:
        values.append(period_average(record["time"], record["out"], start, 10e-9, 1)[0])
    return endpoint_inl_dnl(codes, values)


def parse_trace(text):
    searches, words, done = [], {}, None
    carry_x30 = None
    for line in text.splitlines():
        found = re.search(r"nuncal_trim: (.*)$", line)
        if not found:
            continue
        fields = dict(re.findall(r"(\w+)=(-?\d+)", found.group(1)))
        kind = found.group(1).split()[0]
        if kind == "search":
            searches.append(int(fields["code"]))
        elif kind == "word":
            words[int(fields["k"])] = (int(fields["value"]), int(fields["clamped"]))
        elif kind.startswith("offset_x2"):
            carry_x30 = int(fields["carry_x30"])
        elif kind == "done":
            done = (int(fields["cycles"]), int(fields["fault"]))
    if len(searches) != 17 or sorted(words) != list(range(1, 16)) or done is None or carry_x30 is None:
        raise RuntimeError(f"incomplete trim trace: {len(searches)} searches, words {sorted(words)}, done {done}")
    return searches, words, carry_x30, done


def inl_difference(first, second):
    """Largest INL difference over the codes that both sweeps hold."""
    return max(abs(first.inl[code] - second.inl[code]) for code in first.inl)


def model_check(workdir, untrimmed, trimmed, searches, words):
    """The model on this run's netlist, corner and seed: its untrimmed levels, its levels with
    the transistor trim's words, and its own trim, all with comparator noise off."""
    parameters = model_params.measure_parameters(workdir, workdir / "model.params", charges=False, noise=False)
    vdda = float(stimulus.setting("SIGNOFF_VDD"))

    write_codes(workdir / "untrimmed_codes.txt", UNTRIMMED_CODES)
    write_codes(workdir / "codes.txt", CODES)
    write_codes(workdir / "words.txt", [words[k][0] for k in range(1, 16)])
    params = f"+params+{workdir / 'model.params'}"

    records, _ = run_model(workdir, "model_untrimmed", [params, "+sweep+untrimmed_codes.txt"])
    model_untrimmed = endpoint_inl_dnl(UNTRIMMED_CODES, sweep_levels(records, UNTRIMMED_CODES))
    records, _ = run_model(workdir, "model_words", [params, "+words+words.txt", "+sweep+codes.txt"])
    model_trimmed = endpoint_inl_dnl(CODES, sweep_levels(records, CODES))

    # The chopped search of unit 1 gives the comparator offset o = (c_1 - c1x) / 2 in words,
    # which a separate block run could not: that would be another random draw.
    word_current = next(value for name, index, value in parameters if name == "i_cal" and index == 0)
    offset = 0.5 * (searches[1] - searches[0]) * word_current
    model_params.write_parameters(workdir / "model_own.params", parameters, vdda,
                                  changes=[("offset_current", 0, offset)])
    _, output = run_model(workdir, "model_trim", [f"+params+{workdir / 'model_own.params'}", "+trim"])
    model_searches = parse_trace(output)[0]

    with (workdir / "model_untrimmed.csv").open("w") as table:
        table.write("code,transistor_inl_lsb,model_inl_lsb\n")
        for code in UNTRIMMED_CODES:
            table.write(f"{code},{untrimmed.inl[code]:.6f},{model_untrimmed.inl[code]:.6f}\n")
    return (inl_difference(model_untrimmed, untrimmed), inl_difference(model_trimmed, trimmed),
            max(abs(a - b) for a, b in zip(model_searches, searches)))


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, first_windows, second_windows, trim_at, second_start = build_deck(workdir)
    output, attempt, reversals = simulate(workdir, "linearity", lambda tstep: build_deck(workdir, tstep)[0])

    names = ["out", "trim", "trim_done", "trim_fault"]
    record = read_wrdata(workdir / "linearity.txt", names)
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))

    untrimmed = sweep(record, first_windows, UNTRIMMED_CODES)
    trimmed = sweep(record, second_windows, CODES)
    write_table(workdir / "untrimmed.csv", untrimmed)
    write_table(workdir / "trimmed.csv", trimmed)

    trim_edge = crossing(record["time"], record["trim"], vddd / 2)
    done_edge = crossing(record["time"], record["trim_done"], vddd / 2, after=trim_edge or 0.0)
    if trim_edge is None or done_edge is None or done_edge > second_start:
        raise SystemExit("linearity: TRIM_DONE did not rise before the trimmed sweep")
    rising = [CLOCK_DELAY + k * PERIOD for k in range(int(done_edge / PERIOD) + 2)]
    cycles = sum(1 for edge in rising if trim_edge < edge < done_edge)

    searches, words, carry_x30, (logic_cycles, fault) = parse_trace(output)
    saturated = saturated_count(searches, words)

    print_figure("inl_lsb", trimmed.inl_lsb)
    print_figure("dnl_lsb", trimmed.dnl_lsb)
    print_figure("mean_carry_dnl_lsb", mean_carry_dnl(trimmed.dnl))
    print_figure("inl_untrimmed_lsb", untrimmed.inl_lsb)
    print_figure("dnl_untrimmed_lsb", untrimmed.dnl_lsb)
    print_figure("trim_cycles", cycles)
    print_figure("saturated_words", saturated)
    print_figure("carry_step_lsb", WORD_LSB * carry_x30 / 30)
    print_figure("trim_fault", fault)
    print_figure("cosim_time_reversals", reversals)
    print_figure("ngspice_attempts", attempt)
    for k in range(1, 16):
        print_figure(f"trim_word_{k:02d}", words[k][0])
    for index, code in enumerate(searches):
        print_figure(f"trim_search_{index:02d}", code)

    untrimmed_delta, model_delta, search_delta = model_check(workdir, untrimmed, trimmed, searches, words)
    print_figure("model_untrimmed_delta_lsb", untrimmed_delta)
    print_figure("model_delta_lsb", model_delta)
    print_figure("search_delta_words", search_delta)
    if search_delta > SEARCH_TOLERANCE:
        raise SystemExit(f"linearity: a model search ends {search_delta} words from the transistor search")


if __name__ == "__main__":
    main()
