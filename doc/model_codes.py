"""Writes doc/model_codes.png, amplitude and frequency against bias code (make model-codes)."""
import argparse
import csv
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from plots import CORNER_COLOURS, CORNERS, PlotError, Runs, plt, save  # noqa: E402

CSV = "model_codes.csv"
COLUMNS = ("code", "f_model_ghz", "amp_model_vpk", "f_transistor_ghz", "amp_transistor_vpk")


def read(runs, corner):
    path = runs.path(corner, CSV)
    if not os.path.isfile(path):
        raise PlotError(f"{runs.label(path)}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 8:
        raise PlotError(f"{runs.label(path)}: {len(rows)} codes, 8 expected")
    try:
        return {name: [float(row[name]) for row in rows] for name in COLUMNS}, rows[0]
    except (KeyError, ValueError) as error:
        raise PlotError(f"{runs.label(path)}: {error}") from None


def codes_plot(runs, folder):
    figure, (amplitude, frequency) = plt.subplots(1, 2, figsize=(8, 3.6))
    for corner in CORNERS:
        table, first = read(runs, corner)
        colour = CORNER_COLOURS[corner]
        for axis, model, run in ((amplitude, "amp_model_vpk", "amp_transistor_vpk"),
                                 (frequency, "f_model_ghz", "f_transistor_ghz")):
            axis.plot(table["code"], table[model], "-", color=colour, lw=1.2,
                      label=f"model, {corner}")
            points = [(code, value) for code, value in zip(table["code"], table[run])
                      if not math.isnan(value)]
            axis.plot(*zip(*points), "o", color=colour, ms=4, mfc="white",
                      label=f"oscillator runs, {corner}")
    amplitude.set_ylabel("differential tank amplitude, peak (V)")
    frequency.set_ylabel("frequency (GHz)")
    for axis in (amplitude, frequency):
        axis.set_xlabel("bias code")
        axis.set_xticks(range(8))
        axis.grid(True, lw=0.3)
    handles, labels = amplitude.get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=3, fontsize=7, frameon=False,
                  bbox_to_anchor=(0.5, 0.02))
    figure.suptitle(f"Model against oscillator runs, band {first['band']}, vtune "
                    f"{float(first['vtune_v']):.2f} V, drawn blocks from their C-only extraction",
                    fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.text(0.005, 0.01, "drawn by doc/model_codes.py", ha="left", va="bottom", fontsize=6,
                color="0.4")
    save(figure, folder, "model_codes.png", runs)


def main():
    parser = argparse.ArgumentParser(description="Draw doc/model_codes.png from the runs of "
                                                 "`make model-codes`.")
    parser.add_argument("runs", help="folder with CORNER/model_codes.csv "
                                     "(build/model_codes/spec/model_codes)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNG")
    arguments = parser.parse_args()
    try:
        codes_plot(Runs(arguments.runs), arguments.out)
    except PlotError as error:
        sys.exit(f"model_codes.py: {error}")


if __name__ == "__main__":
    main()
