"""Reload bench: a trim at 1.2 V and 27 C, then the same table swept at both ends of supply and temperature."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import stimulus  # noqa: E402
from benches.linearity import (  # noqa: E402
    CLOCK_DELAY, CODES, PERIOD, RESET_END, TRIM_ALLOWANCE, WORD_LSB,
    cosim_deck, parse_trace, saturated_count, schedule, simulate, sweep,
)
from measure.figures import print_figure  # noqa: E402
from measure.linearity import mean_carry_dnl  # noqa: E402
from measure.readers import read_wrdata  # noqa: E402

TRIM_CONDITIONS = (1.2, 27)
RELOADS = {"cold": (1.08, -40), "hot": (1.32, 85)}

TABLE_LINE = re.compile(r"^nuncal_table: sweep time_ps=(\d+) words((?: \d+){15})\s*$", re.M)


def title(run, vdd, temp):
    return (f"Nuncal reload, {run} run at {vdd:g} V and {temp:g} C, process "
            f"{os.environ.get('SIGNOFF_PROCESS', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'nominal'}")


def trim_deck(workdir, tstep):
    # The logic leaves reset on the third rising edge after RST_N (225 ns), and a TRIM edge
    # counts only if that edge still samples TRIM low, so TRIM rises a cycle later.
    trim_at = RESET_END + 3 * PERIOD
    stop = trim_at + TRIM_ALLOWANCE * PERIOD
    vdd, temp = TRIM_CONDITIONS
    control = f"""save v(trim_done) v(trim_fault)
tran {tstep:.3e} {stop:.6e}
wrdata {workdir}/reload_trim.txt v(trim_done) v(trim_fault)"""
    sources = stimulus.pin_sources(PERIOD, CLOCK_DELAY, RESET_END, [(trim_at, 512)], [(trim_at, 1)])
    return cosim_deck(title("trim", vdd, temp), sources, control,
                      stimulus.conditions(vdd, temp))


def sweep_plan():
    start = RESET_END + PERIOD
    changes, windows = schedule(start, CODES)
    stop = start + (len(CODES) + 3) * PERIOD
    return changes, windows, stop


def reload_deck(workdir, run, words_path, tstep):
    vdd, temp = RELOADS[run]
    changes, _, stop = sweep_plan()
    control = f"""save v(outp) v(outn)
tran {tstep:.3e} {stop:.6e}
wrdata {workdir}/reload_{run}.txt v(outn)-v(outp)"""
    sources = stimulus.pin_sources(PERIOD, CLOCK_DELAY, RESET_END, changes)
    return cosim_deck(title(run, vdd, temp), sources, control,
                      stimulus.conditions(vdd, temp), [f"+table_words+{words_path}"])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def table_words(output, run, latest):
    """The words the logic held as the sweep began; the line must come before code 63 is sampled."""
    errors = [line for line in output.splitlines() if line.startswith("nuncal_table: error")]
    if errors:
        raise SystemExit(f"reload {run}: {errors[0]}")
    if "nuncal_table: preset from" not in output:
        raise SystemExit(f"reload {run}: the logic loaded no preset (is build/rtl/nuncal_logic_cosim.vvp current?)")
    found = TABLE_LINE.findall(output)
    if len(found) != 1:
        raise SystemExit(f"reload {run}: {len(found)} table lines in the log, expected 1")
    time_ps, words = found[0]
    if int(time_ps) * 1e-12 > latest:
        raise SystemExit(f"reload {run}: the table line at {int(time_ps)} ps comes after the sweep began")
    return [int(word) for word in words.split()]


def worst(results):
    """Worse INL and worse DNL over the reloaded sweeps."""
    if not results:
        raise ValueError("no reloaded sweep")
    return max(result.inl_lsb for result in results), max(result.dnl_lsb for result in results)


def main():
    workdir = Path(stimulus.setting("SIGNOFF_DIR"))

    # Trim at nominal supply and temperature
    before = cpu_seconds()
    output, attempt, reversals = simulate(workdir, "reload_trim", lambda tstep: trim_deck(workdir, tstep))
    trim_cpu = cpu_seconds() - before

    searches, words, carry_x30, (logic_cycles, fault) = parse_trace(output)
    record = read_wrdata(workdir / "reload_trim.txt", ["trim_done", "trim_fault"])
    if record["trim_done"][-1] < TRIM_CONDITIONS[0] / 2:
        raise SystemExit("reload trim: TRIM_DONE is low at the end of the trim run")
    trimmed = [words[k][0] for k in range(1, 16)]
    saturated = saturated_count(searches, words)

    words_path = workdir / "trim_words.txt"
    words_path.write_text("".join(f"{word}\n" for word in trimmed))
    print("reload trim: words " + " ".join(map(str, trimmed)))

    print_figure("trim_logic_cycles", logic_cycles)
    print_figure("trim_fault", fault)
    print_figure("saturated_words", saturated)
    print_figure("carry_step_lsb", WORD_LSB * carry_x30 / 30)
    print_figure("trim_time_reversals", reversals)
    print_figure("trim_ngspice_attempts", attempt)
    print_figure("trim_cpu_min", trim_cpu / 60)

    # The same table at each end of supply and temperature
    _, windows, _ = sweep_plan()
    results = []
    for run in RELOADS:
        before = cpu_seconds()
        output, attempt, reversals = simulate(workdir, f"reload_{run}",
                                              lambda tstep, run=run: reload_deck(workdir, run, words_path, tstep))
        run_cpu = cpu_seconds() - before

        loaded = table_words(output, run, windows[1])
        print(f"reload {run}: loaded words " + " ".join(map(str, loaded)))
        if loaded != trimmed:
            raise SystemExit(f"reload {run}: the loaded words differ from the trim's")

        record = read_wrdata(workdir / f"reload_{run}.txt", ["out"])
        result = sweep(record, windows, CODES)
        results.append(result)

        print_figure(f"reload_{run}_inl_lsb", result.inl_lsb)
        print_figure(f"reload_{run}_dnl_lsb", result.dnl_lsb)
        print_figure(f"reload_{run}_mean_carry_dnl_lsb", mean_carry_dnl(result.dnl))
        print_figure(f"{run}_time_reversals", reversals)
        print_figure(f"{run}_ngspice_attempts", attempt)
        print_figure(f"{run}_cpu_min", run_cpu / 60)

    worst_inl, worst_dnl = worst(results)
    print_figure("inl_lsb", worst_inl)
    print_figure("dnl_lsb", worst_dnl)


if __name__ == "__main__":
    main()
