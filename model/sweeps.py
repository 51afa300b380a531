"""The model outside CI: phase noise across the band, and one band at every bias code."""
import copy
import csv
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import noise, spice  # noqa: E402
from model.bench import JOBS, block_decks, core_pairs, pgate_core, write_csv  # noqa: E402
from model.blocks import F_DRIVE, MeasureError, Plan, Runs, read_blocks  # noqa: E402
from model.tank import Model, ModelError  # noqa: E402
# model.blocks has put measure/ on the path
from waveform import about, read_wrdata, settled_oscillation, time_mean  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# bottom, middle and top of the 2.4 GHz ISM band
BAND_HZ = (2.400e9, 2.44e9, 2.4835e9)
BAND_CSV = "phase_noise_band.csv"
BAND_TERMS = ("pn_1mhz_dbc", "pn_tank_device_dbc", "pn_flicker_dbc", "pn_varactor_dbc",
              "pn_bias_dbc", "pn_cm_flicker_dbc")

CODES = tuple(range(8))
CODES_BAND = 3
CODES_VTUNE = 0.85
CODES_CSV = "model_codes.csv"
# The core runs are 8 ns longer than the CI bench's, because code 0 still moved 0.53 % over
# the last 8 cycles of a 16 ns run at tt.
CODES_CORE_TRAN = ("5p", "24n", "17n")


def label(f_hz):
    return f"{f_hz / 1e6:.1f}".replace(".", "p")


def model_at(corner, plan, clock, extra=(), **core):
    """Drive runs of every block (and any extra decks alongside), and the model from them."""
    spice.run_all(corner, list(extra) + block_decks(corner, plan, **core), JOBS)
    clock.lap("simulations")
    model = Model.from_blocks(read_blocks(Runs(corner.folder), plan), plan, F_DRIVE)
    clock.lap("model")
    return model


# phase noise across the band

def band(corner, clock):
    model = model_at(corner, Plan(), clock)
    core, pairs = pgate_core(corner.netlist), core_pairs(corner.netlist)
    rows, figures = [], []
    for target in BAND_HZ:
        point = model.operating_point(target)
        # every estimate writes the same file names, so each point has a folder of its own
        here = copy.copy(corner)
        here.folder = os.path.join(corner.folder, f"f{label(target)}")
        os.makedirs(here.folder, exist_ok=True)
        terms = noise.estimate(here, point, core, pairs)
        clock.lap(f"phase noise at {target / 1e9:.4f} GHz")
        rows.append({"corner": corner.name, "f_ghz": target / 1e9, "band": point["band"],
                     "code": point["code"], "vtune_v": point["vtune"],
                     "amp_vpk": point["amp_vpk"],
                     "kvco_mhz_per_v": point["kvco_hz_per_v"] / 1e6,
                     "k_bias_mhz_per_v": point["k_bias_hz_per_v"] / 1e6,
                     "k_pgate_mhz_per_v": point["k_pgate_hz_per_v"] / 1e6,
                     **{name: terms[name] for name in BAND_TERMS}})
        figures += [(f"pn_{label(target)}_dbc", terms["pn_1mhz_dbc"]),
                    (f"band_{label(target)}", point["band"]),
                    (f"vtune_{label(target)}_v", point["vtune"]),
                    (f"amp_{label(target)}_vpk", point["amp_vpk"])]
    write_csv(os.path.join(corner.folder, BAND_CSV), rows)
    return figures


# every bias code

def transistor_run(path):
    """Frequency, amplitude and supply current of an oscillator run, or None and the reason
    when it holds no settled oscillation. A missing or garbled file is an error."""
    with about(os.path.basename(path)):
        t, columns = read_wrdata(path, ["vtank", "idd"])
    try:
        tank = settled_oscillation(t, columns["vtank"])
    except MeasureError as error:
        return None, f"transistors: {error}"
    return (tank.frequency, tank.amplitude, time_mean(t, columns["idd"], *tank.window)), ""


def unbalanced(model, error):
    """Why the core and the tank loss do not balance in one band, in words."""
    low, high = model.amplitude_range
    try:
        f = model.frequency_at(CODES_BAND, CODES_VTUNE, low)
        net = model.admittance(f, CODES_BAND, CODES_VTUNE, low).real
    except ModelError:
        return str(error)
    if net > 0:
        return f"the tank loss exceeds the core's gain from {low} to {high} V, no oscillation"
    return f"the core's gain exceeds the tank loss up to {high} V, amplitude above the runs"


def codes(corner, clock):
    plan = Plan(core_codes=CODES, shifts=(0.0,), wide=True)
    oscillator = spice.deck(corner, "osc_code", f"osc_code: band {CODES_BAND} at codes {CODES}",
                            {"BENCH": os.path.join(ROOT, "bench"), "BAND": CODES_BAND,
                             "VTUNE": CODES_VTUNE, "CODES": " ".join(map(str, CODES))},
                            macro=True)
    model = model_at(corner, plan, clock, [oscillator], core_decks=2, core_tran=CODES_CORE_TRAN)
    nan = float("nan")
    rows, figures = [], []
    for code in CODES:
        notes = []
        at_code = model.at_code(code)
        try:
            f, fundamental = at_code.solve(CODES_BAND, CODES_VTUNE)
            amplitude = at_code.peak(f, CODES_BAND, CODES_VTUNE, fundamental)
        except ModelError as error:
            f, amplitude = nan, nan
            notes.append(f"model: {unbalanced(at_code, error)}")
        run, note = transistor_run(os.path.join(corner.folder, f"osc_code_c{code}.txt"))
        f_run, amp_run, idd = run if run else (nan, nan, nan)
        notes += [note] if note else []
        rows.append({"corner": corner.name, "band": CODES_BAND, "vtune_v": CODES_VTUNE,
                     "code": code, "f_model_ghz": f / 1e9, "amp_model_vpk": amplitude,
                     "f_transistor_ghz": f_run / 1e9, "amp_transistor_vpk": amp_run,
                     "idd_ma": idd * 1e3, "error_pct": 100 * (f - f_run) / f_run,
                     "amp_error_pct": 100 * (amplitude - amp_run) / amp_run,
                     "note": "; ".join(notes)})
        figures += [(f"f_c{code}_ghz", f / 1e9), (f"amp_c{code}_vpk", amplitude),
                    (f"error_c{code}_pct", rows[-1]["error_pct"])]
    write_csv(os.path.join(corner.folder, CODES_CSV), rows)
    clock.lap("codes")
    balanced = [row for row in rows if math.isfinite(row["f_model_ghz"])]
    figures = [(name, value) for name, value in figures if math.isfinite(value)]
    return figures + [("codes_balanced", len(balanced))]


# tables over the corners

def read_rows(folder, name):
    rows = []
    for corner in CORNERS:
        path = os.path.join(folder, corner, name)
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
        with open(path, newline="") as handle:
            rows += list(csv.DictReader(handle))
    return rows


BAND_COLUMNS = (("corner", "corner", ""), ("f (GHz)", "f_ghz", ".4f"), ("band", "band", ""),
                ("code", "code", ""), ("vtune (V)", "vtune_v", ".3f"),
                ("amp (V)", "amp_vpk", ".3f"),
                ("total", "pn_1mhz_dbc", ".1f"), ("tank+devices", "pn_tank_device_dbc", ".1f"),
                ("flicker", "pn_flicker_dbc", ".1f"), ("varactor", "pn_varactor_dbc", ".1f"),
                ("bias", "pn_bias_dbc", ".1f"), ("cm flicker", "pn_cm_flicker_dbc", ".1f"))
CODES_COLUMNS = (("corner", "corner", ""), ("code", "code", ""),
                 ("f model (GHz)", "f_model_ghz", ".5f"),
                 ("f run (GHz)", "f_transistor_ghz", ".5f"),
                 ("error (%)", "error_pct", "+.3f"), ("amp model (V)", "amp_model_vpk", ".3f"),
                 ("amp run (V)", "amp_transistor_vpk", ".3f"), ("idd (mA)", "idd_ma", ".3f"))


def cell(text, form):
    if not form:
        return text
    value = float(text)
    return "-" if math.isnan(value) else format(value, form)


def table(rows, columns):
    """The rows under a header, right-aligned, a missing value shown as -."""
    cells = [[heading for heading, _, _ in columns]]
    cells += [[cell(row[key], form) for _, key, form in columns] for row in rows]
    widths = [max(len(line[k]) for line in cells) for k in range(len(columns))]
    return ["  ".join(text.rjust(width) for text, width in zip(line, widths)) for line in cells]


def band_table(folder):
    rows = read_rows(folder, BAND_CSV)
    return ([f"Phase noise at 1 MHz offset, model estimate (dBc/Hz), from {folder}", ""]
            + table(rows, BAND_COLUMNS))


def codes_table(folder):
    rows = read_rows(folder, CODES_CSV)
    notes = [f"{row['corner']} code {row['code']}: {row['note']}" for row in rows if row["note"]]
    return ([f"Band {CODES_BAND} at vtune {CODES_VTUNE} V, model against oscillator runs, "
             f"from {folder}", ""] + table(rows, CODES_COLUMNS) + ([""] + notes if notes else []))


def main(argv):
    if len(argv) == 3 and argv[1] == "table":
        try:
            name = os.path.basename(os.path.normpath(argv[2]))
            lines = band_table(argv[2]) if name == "model_band" else codes_table(argv[2])
        except (MeasureError, KeyError, ValueError) as error:
            sys.exit(f"sweeps: {error}")
        print("\n".join(lines))
        return
    if len(argv) != 2 or argv[1] not in ("band", "codes"):
        sys.exit("usage: sweeps.py band | codes | table RUNS/spec/model_band "
                 "| table RUNS/spec/model_codes")
    clock = spice.Clock()
    try:
        corner = spice.Corner()
        figures = band(corner, clock) if argv[1] == "band" else codes(corner, clock)
    except (spice.RunError, MeasureError, ModelError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)
    for name, wall, cpu in clock.steps:
        print(f"sweeps: {name}: {wall:.1f} s wall, {cpu:.1f} s CPU", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
