"""Tuning range ends of the macro: band 7 at vtune 0.2 V and band 0 at 1.5 V."""
import os
import sys

from waveform import about, main, read_wrdata, settled_oscillation

F_LOW_MAX = 2.36e9
F_HIGH_MIN = 2.52e9
FIGURES = ("f_low_ghz", "f_high_ghz", "ends_margin_mhz")


def frequency(folder, end):
    name = f"tuning_ends_{end}.txt"
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["vtank"])
        return settled_oscillation(t, columns["vtank"]).frequency


def measure(folder):
    f_low = frequency(folder, "low")
    f_high = frequency(folder, "high")
    margin = min(F_LOW_MAX - f_low, f_high - F_HIGH_MIN)
    return list(zip(FIGURES, (f_low / 1e9, f_high / 1e9, margin / 1e6)))


# corners side by side, from the post.log of each run under a bench's folder

def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
    return figures


def table(folder):
    """Markdown lines, one a run, and the runs that gave no figures."""
    lines = ["| Corner | f_low (GHz) | f_high (GHz) | Margin (MHz) |", "|---|---|---|---|"]
    failed = []
    for run in sorted(os.listdir(folder)):
        if not os.path.isdir(os.path.join(folder, run)):
            continue
        path = os.path.join(folder, run, "post.log")
        figures = read_figures(path) if os.path.isfile(path) else {}
        if all(name in figures for name in FIGURES):
            lines.append(f"| {run} | {figures['f_low_ghz']:.4f} | {figures['f_high_ghz']:.4f} "
                         f"| {figures['ends_margin_mhz']:.1f} |")
        else:
            lines.append(f"| {run} | no figures | | |")
            failed.append(run)
    return lines, failed


def print_table(folder):
    if not os.path.isdir(folder):
        sys.exit(f"tuning_ends.py: no run folder {folder}")
    lines, failed = table(folder)
    print("\n".join(lines))
    if failed or len(lines) == 2:
        sys.exit(f"tuning_ends.py: no figures from {', '.join(failed) or 'any run'} in {folder}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "table":
        print_table(sys.argv[2])
    else:
        main(measure)
