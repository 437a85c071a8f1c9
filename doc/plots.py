"""Datasheet plots from the run folders of a sign-off run (make plots RUN=build/signoff/.../spec)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import make_decks  # noqa: E402
from benches.linearity import CODES, UNTRIMMED_CODES  # noqa: E402
from benches.post_settling import TOLERANCE_LSB, steps, step_times  # noqa: E402
from measure.latch_timing import crossings  # noqa: E402
from measure.readers import read_wrdata  # noqa: E402
from measure.spectrum import lowest_sfdr  # noqa: E402
from measure.worst_run import worst_linearity  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 80
TONE_CYCLES = 403

# limits
INL_LIMIT = 1.0
DNL_LIMIT = 0.75
SETTLING_LIMIT_NS = 3.0
SFDR_LIMIT = 60.0
SFDR_STRETCH = 66.0

LIMIT_STYLE = {"color": "red", "linestyle": "--", "linewidth": 0.9}
STRETCH_STYLE = {"color": "darkorange", "linestyle": ":", "linewidth": 1.1}


def read_table(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} is empty")
    return rows


def column(rows, name, keep_empty=False):
    values = [(int(row["code"]), row[name]) for row in rows]
    return [(code, float(value)) for code, value in values if value != "" or keep_empty]


def limit_lines(axis, limit):
    axis.axhline(limit, **LIMIT_STYLE)
    axis.axhline(-limit, **LIMIT_STYLE)
    low, high = axis.get_ylim()
    axis.set_ylim(min(low, -1.25 * limit), max(high, 1.25 * limit))


def linearity_plot(folders, out):
    inl_lsb, folder = worst_linearity(folders)
    before = read_table(folder / "untrimmed.csv")
    after = read_table(folder / "trimmed.csv")

    # the note below names the swept codes, so the tables must hold exactly those
    for rows, expected in ((before, UNTRIMMED_CODES), (after, CODES)):
        if sorted(int(row["code"]) for row in rows) != sorted(expected):
            raise SystemExit(f"{folder}: the tables do not hold the linearity bench's codes")

    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    series = ((before, f"before trim, {len(UNTRIMMED_CODES)} codes", "o"),
              (after, f"after trim, {len(CODES)} codes", "."))
    for rows, label, style in series:
        codes, inl = zip(*column(rows, "inl_lsb"))
        inl_axis.plot(codes, inl, style, markersize=3, label=label)
        codes, dnl = zip(*column(rows, "dnl_lsb"))
        dnl_axis.plot(codes, dnl, style, markersize=3, label=label)
    limit_lines(inl_axis, INL_LIMIT)
    limit_lines(dnl_axis, DNL_LIMIT)

    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    for axis in (inl_axis, dnl_axis):
        axis.grid(True, alpha=0.3)
    inl_axis.plot([], [], label=f"limit, INL ±{INL_LIMIT:.1f} LSB, DNL ±{DNL_LIMIT:.2f} LSB", **LIMIT_STYLE)
    handles, labels = inl_axis.get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)

    corner, _, sample = folder.name.partition("_sample_")
    inl_axis.set_title(f"Transistors, extracted array and switch row, {corner} sample {sample}, "
                       f"the worst trimmed INL ({inl_lsb:.2f} LSB) of {len(folders)} runs\n"
                       "Before trim: 0, 1023 and both codes of each carry; after trim also 448 to 511.",
                       fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def agreement_plot(folder, out):
    rows = read_table(folder / "model_untrimmed.csv")
    codes = [int(row["code"]) for row in rows]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(codes, [float(row["transistor_inl_lsb"]) for row in rows], "o", markersize=4, label="transistors")
    axis.plot(codes, [float(row["model_inl_lsb"]) for row in rows], "x", markersize=5, label="model")
    axis.set_xlabel("code")
    axis.set_ylabel("untrimmed INL (LSB)")
    axis.set_title(f"Model and transistors, same netlist and seed: {folder.name}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def spectrum_plot(folders, out):
    records = {folder: np.loadtxt(folder / "tone_samples.txt") for folder in folders}
    sfdr, folder = lowest_sfdr(records, TONE_CYCLES)
    samples = records[folder] - records[folder].mean()
    magnitude = np.abs(np.fft.rfft(samples))
    level = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude.max())
    frequency = np.arange(level.size) * 250.0 / samples.size
    # line simplification would clip the one-bin spurs
    with plt.rc_context({"path.simplify": False}):
        figure, axis = plt.subplots(figsize=SIZE)
        axis.plot(frequency, level, linewidth=0.7)
        axis.axhline(-SFDR_LIMIT, label=f"SFDR limit, {SFDR_LIMIT:.0f} dBc", **LIMIT_STYLE)
        axis.axhline(-SFDR_STRETCH, label=f"stretch goal, {SFDR_STRETCH:.0f} dBc", **STRETCH_STYLE)

        # the largest spur is one bin wide, too thin to see at this size: mark it
        spurs = level.copy()
        spurs[0] = spurs[TONE_CYCLES] = -np.inf
        worst = int(np.argmax(spurs))
        axis.plot(frequency[worst], level[worst], "v", color="red", markersize=6)
        # the label goes below the spur, clear of the limit lines just above it
        right = frequency[worst] > frequency[-1] / 2
        axis.annotate(f"largest spur {level[worst]:.1f} dBc", (frequency[worst], level[worst]),
                      xytext=(-6 if right else 6, -14), textcoords="offset points", color="red",
                      fontsize=8, ha="right" if right else "left")
        axis.set_ylim(-130, 5)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylabel("dBc")
        axis.set_title(f"Model after trim, 4096 samples, -1 dBFS at 24.6 MHz: {folder.name}, "
                       f"SFDR {sfdr:.1f} dBc", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="upper right")
        figure.tight_layout()
        figure.savefig(out, dpi=DPI)
        plt.close(figure)


def settling_plot(folder, out):
    record = read_wrdata(folder / "settling.txt", ["out", "clock"])
    time, output, clock = record["time"], record["out"], record["clock"]

    # The record carries no supply value. The middle of the clock's own swing is VDDD / 2
    # for a rail-to-rail clock, which is where the bench takes its edges.
    vddd = clock.min() + clock.max()
    starts, _, finals, lsb = steps(time, output, clock, vddd)
    times = step_times(time, output, clock, vddd)
    falling = crossings(time, clock, vddd / 2, "fall")
    rising = crossings(time, clock, vddd / 2, "rise")
    codes = make_decks.SETTLING_CODES

    window = (-1.0, SETTLING_LIMIT_NS + 3)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for index, axis in enumerate(axes):
        start, final = starts[index], finals[index]
        shown = (time >= start + window[0] * 1e-9) & (time <= start + window[1] * 1e-9)
        axis.plot((time[shown] - start) * 1e9, (output[shown] - final) / lsb, linewidth=0.9,
                  label="V(OUTN) - V(OUTP)")
        axis.axhspan(-TOLERANCE_LSB, TOLERANCE_LSB, color="green", alpha=0.15,
                     label=f"±{TOLERANCE_LSB} LSB band")
        axis.axvline(SETTLING_LIMIT_NS, label=f"limit {SETTLING_LIMIT_NS:.1f} ns", **LIMIT_STYLE)

        # CLK edges as markers, the starting falling edge at zero
        for edges, style in ((falling, "-"), (rising, ":")):
            for edge in edges:
                offset = (edge - start) * 1e9
                if window[0] <= offset <= window[1]:
                    axis.axvline(offset, color="grey", linestyle=style, linewidth=0.7)
        axis.plot([], [], color="grey", linestyle="-", linewidth=0.7, label="CLK falling")
        axis.plot([], [], color="grey", linestyle=":", linewidth=0.7, label="CLK rising")

        axis.set_xlim(*window)
        axis.set_ylim(-4, 4)
        axis.set_xlabel("time after falling CLK edge (ns)")
        axis.set_title(f"code {codes[index]} to {codes[index + 1]}, settled in {times[index] * 1e9:.2f} ns",
                       fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("output from final level (LSB)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.suptitle(f"Full-scale steps, extracted array and switch row: {folder.name}", fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: python3 doc/plots.py RUN_FOLDER [OUT_FOLDER] "
                         "(the spec folder of a sign-off run; plots go to doc/ by default)")
    run = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "doc"
    out.mkdir(parents=True, exist_ok=True)
    linearity_plot(sorted((run / "linearity").glob("*_sample_*")), out / "linearity.png")
    agreement_plot(run / "linearity" / "tt_sample_1", out / "model_agreement.png")
    spectrum_plot(sorted((run / "model").glob("slow_sample_*")), out / "model_spectrum.png")
    settling_plot(run / "settling" / "slow", out / "settling.png")


if __name__ == "__main__":
    main()
