"""Datasheet plots: writes doc/tuning.png, kvco.png, startup.png, stress.png and, with a model run, supply_current.png."""
import argparse
import csv
import io
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import kvco  # noqa: E402
import startup  # noqa: E402
import stress  # noqa: E402
import tune  # noqa: E402
from waveform import MeasureError, envelope, read_wrdata  # noqa: E402

try:
    import matplotlib
except ImportError:
    sys.exit("plots.py: matplotlib is not installed")
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
DPI = 100

# the specification's coverage window and stress limit, drawn for reference
COVERAGE_GHZ = (2.36, 2.52)
STRESS_LIMIT_V = 1.95

# model bench files, read by column name
CURVE_COLUMNS = ("band", "vtune_v", "f_model_ghz")
POINT_COLUMNS = ("band", "vtune_v", "idd_ma")


class PlotError(Exception):
    pass


# run files

class Runs:
    """The run folders of one signoff run, BENCH/CORNER[_band_N]/ under a root."""

    def __init__(self, root):
        if not os.path.isdir(root):
            raise PlotError(f"{root}: no such run folder")
        self.root = root

    def path(self, *parts):
        return os.path.join(self.root, *parts)

    def label(self, path):
        return os.path.relpath(path, self.root)

    def figures(self, bench, folder, names):
        """The named figures that the bench's post step printed in post.log."""
        path = self.path(bench, folder, "post.log")
        label = self.label(path)
        if not os.path.isfile(path):
            raise PlotError(f"{label}: missing")
        values = {}
        with open(path, errors="replace") as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                name, equals, text = line.partition(" = ")
                try:
                    value = float(text) if equals else float("nan")
                except ValueError:
                    value = float("nan")
                if not np.isfinite(value):
                    raise PlotError(f"{label}: line {number} is not 'name = number': "
                                    f"{line.strip()[:60]}")
                values[name.strip()] = value
        missing = [name for name in names if name not in values]
        if missing:
            raise PlotError(f"{label}: no figure {', '.join(missing)}")
        return np.array([values[name] for name in names])

    def table(self, bench, corner, name, columns):
        """A CSV at one corner, as arrays by column name."""
        path = self.path(bench, corner, name)
        label = self.label(path)
        if not os.path.isfile(path):
            raise PlotError(f"{label}: missing")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = [name.strip() for name in reader.fieldnames or []]
            missing = [name for name in columns if name not in header]
            if missing:
                raise PlotError(f"{label}: no column {', '.join(missing)} "
                                f"(header {', '.join(header) or 'empty'})")
            rows = []
            for number, row in enumerate(reader, 2):
                row = {key.strip(): value for key, value in row.items() if key}
                try:
                    rows.append([float(row[name]) for name in columns])
                except (TypeError, ValueError):
                    raise PlotError(f"{label}: line {number} has a value that is not a number")
        data = np.array(rows)
        if len(rows) < 2 or not np.all(np.isfinite(data)):
            raise PlotError(f"{label}: {len(rows)} rows, or a value that is not finite")
        return {name: data[:, k] for k, name in enumerate(columns)}


def gigahertz(values, label):
    """Frequencies as GHz, whether the file gives them in GHz or in Hz."""
    if np.all((values > 1) & (values < 10)):
        return values
    if np.all((values > 1e9) & (values < 1e10)):
        return values / 1e9
    raise PlotError(f"{label}: frequencies from {values.min():.4g} to {values.max():.4g} are "
                    "neither GHz nor Hz near 2.4 GHz")


# figures from the runs

def tune_table(runs, corner):
    """[band, point] frequencies in GHz from the tune bench."""
    names = [f"f_b{band}_v{point}_ghz" for band in range(tune.BANDS)
             for point in range(len(tune.VTUNE_V))]
    return runs.figures("tune", corner, names).reshape(tune.BANDS, len(tune.VTUNE_V))


def kvco_table(runs, corner):
    """[band, point] frequencies in GHz from the seven-point sweeps."""
    names = [f"f_b{band}_v{point}_ghz" for band in kvco.BANDS
             for point in range(len(kvco.VTUNE_V))]
    return runs.figures("kvco", corner, names).reshape(len(kvco.BANDS), len(kvco.VTUNE_V))


def block_peaks(runs, bench, folder):
    return runs.figures(bench, folder, [f"stress_{block}_v" for block in stress.BLOCKS])


def startup_folders(corner):
    return [f"{corner}_band_{band}" for band in range(tune.BANDS)]


def model_present(runs, mode):
    """Whether to read the model bench, by --model and by what the run holds."""
    if mode == "off":
        return False
    if mode == "require" or os.path.isdir(runs.path("model")):
        return True
    print(f"plots.py: no model run in {runs.path('model')}, so the tuning curves "
          "go without the model and supply_current.png is not written")
    return False


# plots

def save(figure, folder, name, runs):
    figure.text(0.995, 0.01, f"runs: {os.path.relpath(runs.root, ROOT)}", ha="right",
                va="bottom", fontsize=6, color="0.4")
    path = os.path.join(folder, name)
    # a 256-colour palette keeps each PNG near a quarter of its RGBA size
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    print(f"plots.py: wrote {os.path.relpath(path, ROOT)}")


def tuning_plot(runs, folder, with_model):
    colours = plt.cm.viridis(np.linspace(0, 0.9, tune.BANDS))
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 4), sharey=True)

    for axis, corner in zip(axes, CORNERS):
        f = tune_table(runs, corner)
        sweep = kvco_table(runs, corner)
        curves = runs.table("model", corner, "model_curves.csv", CURVE_COLUMNS) \
            if with_model else None
        axis.axhspan(*COVERAGE_GHZ, color="0.92", zorder=0)

        for band in range(tune.BANDS):
            colour = colours[band]
            if band in kvco.BANDS:
                row = kvco.BANDS.index(band)
                axis.plot(kvco.VTUNE_V, sweep[row], "s-", color=colour, ms=3, lw=1, mfc="white")
                axis.plot(tune.VTUNE_V, f[band], "o", color=colour, ms=4)
            else:
                axis.plot(tune.VTUNE_V, f[band], "o-", color=colour, ms=4, lw=1)
            if curves is not None:
                label = runs.label(runs.path("model", corner, "model_curves.csv"))
                mine = np.round(curves["band"]) == band
                if np.count_nonzero(mine) < 2:
                    raise PlotError(f"{label}: fewer than two points in band {band}")
                order = np.argsort(curves["vtune_v"][mine])
                axis.plot(curves["vtune_v"][mine][order],
                          gigahertz(curves["f_model_ghz"][mine][order], label),
                          "--", color=colour, lw=0.8)
            axis.text(1.53, f[band, -1], str(band), fontsize=7, va="center")

        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("vtune (V)")
        axis.set_xlim(0.1, 1.62)
        axis.grid(alpha=0.3)

    axes[0].set_ylabel("frequency (GHz)")
    handles = [plt.Line2D([], [], marker="o", color="0.3", ms=4, lw=1, label="tune, 3 points"),
               plt.Line2D([], [], marker="s", color="0.3", ms=3, mfc="white", lw=1,
                          label="kvco, 7 points (bands 0, 7)")]
    if with_model:
        handles.append(plt.Line2D([], [], ls="--", color="0.3", lw=0.8, label="model"))
    handles.append(plt.Rectangle((0, 0), 1, 1, color="0.92", label="2.36 to 2.52 GHz"))
    axes[-1].legend(handles=handles, fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, folder, "tuning.png", runs)


def kvco_plot(runs, folder):
    middles = (np.array(kvco.VTUNE_V[:-1]) + np.array(kvco.VTUNE_V[1:])) / 2
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    styles = ("o-", "s--")

    for corner in CORNERS:
        slopes = kvco.local_kvco(kvco_table(runs, corner) * 1e9) / 1e6
        for row, band in enumerate(kvco.BANDS):
            axis.plot(middles, slopes[row], styles[row], color=CORNER_COLOURS[corner], ms=4,
                      lw=1, label=f"band {band}, {corner}")

    axis.set_xlabel("vtune, middle of each step (V)")
    axis.set_ylabel("local Kvco (MHz/V)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, folder, "kvco.png", runs)


def startup_plot(runs, folder, corner="ss_cold"):
    folders = startup_folders(corner)
    times = [runs.figures("startup", name, ["t90_ns"])[0] for name in folders]
    band = int(np.argmax(times))
    path = runs.path("startup", folders[band], "startup.txt")

    try:
        t, columns = read_wrdata(path, ["vtank", "en"])
        vtank = columns["vtank"]
        edge = startup.enable_edge(t, columns["en"])
        t90, _, final, _ = startup.startup(t, vtank, columns["en"])
        edges, amplitude = envelope(t, vtank)
    except MeasureError as error:
        message = str(error).removeprefix(f"{os.path.basename(path)}: ")
        raise PlotError(f"{runs.label(path)}: {message}")

    figure, axis = plt.subplots(figsize=(8, 3.2))
    since = (t - edge) * 1e9
    middles = ((edges[:-1] + edges[1:]) / 2 - edge) * 1e9
    axis.plot(since, vtank, color="tab:blue", lw=0.3, alpha=0.5)
    axis.plot(middles, amplitude, color="k", lw=1, label="envelope")
    axis.plot(middles, -amplitude, color="k", lw=1)
    for sign in (1, -1):
        axis.axhline(sign * 0.9 * final, color="tab:orange", ls=":", lw=1.2,
                     label=f"90 % of {final:.3f} V" if sign > 0 else None)
    axis.axvline(t90 * 1e9, color="tab:orange", lw=1, label=f"t90 = {t90 * 1e9:.1f} ns")
    axis.axvline(0, color="0.4", lw=0.8, ls="--", label="en rises")

    axis.set_title(f"band {band} at {corner}, vtune 0.85 V, differential tank", fontsize=10)
    axis.set_xlabel("time from en (ns)")
    axis.set_ylabel("tankp - tankn (V)")
    axis.set_xlim(since[0], since[-1])
    axis.legend(fontsize=7, loc="lower right", framealpha=0.9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, folder, "startup.png", runs)


def stress_plot(runs, folder):
    panels = [
        ("tune, every band and vtune point", lambda c: block_peaks(runs, "tune", c)),
        ("startup, worst of the 8 bands",
         lambda c: np.max([block_peaks(runs, "startup", name) for name in startup_folders(c)],
                          axis=0)),
        ("stress, band 0, vtune 0 V and vdd", lambda c: block_peaks(runs, "stress", c)),
    ]
    figure, axes = plt.subplots(1, len(panels), figsize=(9, 3.4), sharey=True)
    positions = np.arange(len(stress.BLOCKS))
    lowest = STRESS_LIMIT_V

    for axis, (title, peaks) in zip(axes, panels):
        for k, corner in enumerate(CORNERS):
            values = peaks(corner)
            lowest = min(lowest, values.min())
            axis.plot(positions + 0.18 * (k - 1), values, "o", color=CORNER_COLOURS[corner],
                      ms=5, label=corner)
        axis.axhline(STRESS_LIMIT_V, color="k", lw=1, ls="--")
        axis.set_title(title, fontsize=9)
        axis.set_xticks(positions, stress.BLOCKS, fontsize=8)
        axis.set_xlim(-0.5, len(stress.BLOCKS) - 0.5)
        axis.grid(axis="y", alpha=0.3)

    axes[0].set_ylabel("peak across two terminals (V)")
    axes[0].set_ylim(np.floor(lowest * 10) / 10 - 0.05, 2.05)
    axes[0].text(-0.4, STRESS_LIMIT_V + 0.01, f"{STRESS_LIMIT_V} V", fontsize=7, va="bottom")
    axes[-1].legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, folder, "stress.png", runs)


def supply_plot(runs, folder):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))

    for k, corner in enumerate(CORNERS):
        points = runs.table("model", corner, "model_points.csv", POINT_COLUMNS)
        mid = np.isclose(points["vtune_v"], 0.85)
        if not np.any(mid):
            raise PlotError(f"model/{corner}/model_points.csv: no point at vtune 0.85 V")
        axis.plot(points["band"][mid] + 0.1 * (k - 1), points["idd_ma"][mid], "o",
                  color=CORNER_COLOURS[corner], ms=4, label=f"oscillator runs, {corner}")

    low, top = runs.figures("idd", "tt", ["idd_low_band_ma", "idd_top_band_ma"])
    axis.plot([7, 0], [low, top], "k*", ms=9, label="idd bench, tt")
    axis.set_xlabel("band")
    axis.set_ylabel("supply current (mA)")
    axis.set_xticks(range(tune.BANDS))
    axis.set_ylim(0, 1.15 * axis.get_ylim()[1])
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, folder, "supply_current.png", runs)


def main():
    parser = argparse.ArgumentParser(
        description="Make the datasheet's PNG plots from the run folders of one signoff run.",
        epilog="The tuning curves carry the model's curves (model/CORNER/model_curves.csv) and "
               "supply_current.png is drawn from model/CORNER/model_points.csv when the run "
               "folder holds a model run. --model require makes a missing model run an error, "
               "--model off leaves it out.")
    parser.add_argument("runs", nargs="?", default=os.path.join(ROOT, "build", "signoff", "vco", "spec"),
                        help="run folder with BENCH/CORNER subfolders (default build/signoff/vco/spec)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"),
                        help="folder for the PNGs (default doc)")
    parser.add_argument("--model", choices=("auto", "require", "off"), default="auto",
                        help="use the model run: when present (auto), always, or never")
    arguments = parser.parse_args()

    try:
        runs = Runs(arguments.runs)
        os.makedirs(arguments.out, exist_ok=True)
        with_model = model_present(runs, arguments.model)
        tuning_plot(runs, arguments.out, with_model)
        kvco_plot(runs, arguments.out)
        startup_plot(runs, arguments.out)
        stress_plot(runs, arguments.out)
        if with_model:
            supply_plot(runs, arguments.out)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
