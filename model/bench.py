"""Model bench: block drive runs, the oscillator at every band and vtune, and their agreement."""
import csv
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import noise, spice  # noqa: E402
from model.blocks import F_DRIVE, MeasureError, Plan, Runs, label, read_blocks  # noqa: E402
from model.oscillator import read_oscillations  # noqa: E402
from model.tank import BANDS, VTUNE_POINTS, VTUNE_RANGE, Model, ModelError  # noqa: E402

JOBS = 3
CURVE_STEP_V = 0.05
MID = 1
OSCILLATION_GROUPS = ((0, 1), (2, 3), (4, 5), (6, 7))
TUNE_DECK = os.path.join(ROOT, "bench", "tune.sp")
WIRING_PORTS = ("tankp", "tankn", "outp", "outn", "vss")

# drive runs: step, stop and first saved time
CORE_TRAN = ("5p", "16n", "9n")
VARACTOR_TRAN = ("10p", "20n", "13n")
TANK_TRAN = ("5p", "20n", "13n")
# the inductor and fixed loads at the fundamental and at the third harmonic
AC_SWEEP = (79, 1.8e9, 9.6e9)
DRIVE_VCM = 0.85


def sweep(values):
    return " ".join(label(value) for value in values)


def subckt(path, cell):
    """Ports and body lines of one subcircuit in a netlist."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise spice.RunError(f"{os.path.basename(path)}: no {cell} subcircuit")
    return match.group(1).split(), match.group(2).splitlines()


def elements(body):
    """Words of each element line, comments and control lines left out."""
    for line in body:
        words = line.split("$")[0].split()
        if words and words[0][0] not in "*+.":
            yield words


def centring_loads(path=spice.MACRO):
    """The macro's own capacitors and MIMs on the wiring ports, which must hold a MIM on each
    tank pin."""
    _, body = subckt(path, "gotailless_vco")
    lines, pins = [], set()
    for words in elements(body):
        kind = words[0][0].upper()
        if kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            terminals, cell = positional[:-1], positional[-1]
        else:
            terminals, cell = words[1:3], None
        if kind not in "XC" or (cell or "").startswith("vco_"):
            continue
        if not set(terminals) <= set(WIRING_PORTS):
            continue
        lines.append(" ".join(words))
        pins.update(terminals)
    missing = [pin for pin in ("tankp", "tankn") if pin not in pins]
    if missing:
        raise spice.RunError(f"{os.path.basename(path)}: no centring MIM on {', '.join(missing)}")
    return lines


def wire_loads(path=spice.TOP_WIRING):
    """The capacitors of vco_top_wiring, which must load every port but vss."""
    name = os.path.basename(path)
    ports, body = subckt(path, "vco_top_wiring")
    if tuple(ports) != WIRING_PORTS:
        raise spice.RunError(f"{name}: vco_top_wiring ports {' '.join(ports)}, "
                             f"{' '.join(WIRING_PORTS)} expected")
    lines, loaded = [], set()
    for words in elements(body):
        if words[0][0].upper() != "C" or len(words) != 4 or not set(words[1:3]) <= set(ports):
            raise spice.RunError(f"{name}: {' '.join(words)} is not a capacitor between its ports")
        lines.append(" ".join(words))
        loaded.update(words[1:3])
    missing = [port for port in ports if port != "vss" and port not in loaded]
    if missing:
        raise spice.RunError(f"{name}: no wire load on {', '.join(missing)}")
    return lines


def fixed_loads(macro=spice.MACRO, wiring=spice.TOP_WIRING):
    """Fixed loads of the tank and the buffer outputs as element lines on the ports of
    vco_top_wiring: the macro's centring MIMs, then the top-level wire loads."""
    return "\n".join(centring_loads(macro) + wire_loads(wiring))


def oscillation_body(bands):
    """The tune bench's deck for some bands, with the supply current saved."""
    with open(TUNE_DECK) as handle:
        text = handle.read()
    bench = os.path.join(ROOT, "bench")
    edits = [
        (r"^\.include \.\./netlist/gotailless_vco\.sp\n", ""),
        (r"^\.include cml_div2\.sp\n", ""),
        (r"^\.include top_wiring\.sp\n", ""),
        (r"^\.include drive\.sp$", f".include {bench}/drive.sp"),
        (r"^(\s*foreach band) 0 1 2 3 4 5 6 7$", r"\1 " + " ".join(str(band) for band in bands)),
        (r"^(\s*)(tran .*)$", r"\1save vdd#branch\n\1\2"),
        (r"^(\s*)\.include probe_save\.sp$", rf"\1.include {bench}/probe_save.sp"),
        (r"^(\s*)\.include probe_vectors\.sp$", rf"\1.include {bench}/probe_vectors.sp\n\1let idd = -i(vdd)"),
        (r"^(\s*wrdata tune_b\{\$band\}_v\{\$point\}\.txt vtank)", r"\1 idd"),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise spice.RunError(f"tune.sp: {pattern} found {count} times, once expected")
    # the title line is the deck writer's
    return text.split("\n", 1)[1]


def core_subckt(path):
    """Ports and body lines of vco_core in a cell netlist."""
    ports, body = subckt(path, "vco_core")
    if ports[:2] != ["tankp", "tankn"]:
        raise spice.RunError(f"{os.path.basename(path)}: vco_core ports {' '.join(ports)}")
    return ports, body


def _mosfet(words, kind):
    return len(words) > 5 and words[0][0] in "xX" and kind in words[5].lower()


def pgate_core(path):
    """vco_core from a cell netlist as vco_core_pgate, whose cross-coupled pfets take their
    gates from two more ports, pgatep for the gates on tankp and pgaten for those on tankn."""
    ports, body = core_subckt(path)
    moved = {"tankp": 0, "tankn": 0}
    lines = []
    for line in body:
        words = line.split()
        if _mosfet(words, "pfet") and words[2] in moved:
            moved[words[2]] += 1
            words[2] = "pgate" + words[2][-1]
            line = " ".join(words)
        lines.append(line)
    if moved["tankp"] == 0 or moved["tankp"] != moved["tankn"]:
        raise spice.RunError(f"{os.path.basename(path)}: vco_core has {moved['tankp']} and "
                             f"{moved['tankn']} pfets with their gates on tankp and tankn")
    return "\n".join([f".subckt vco_core_pgate {' '.join(ports)} pgatep pgaten"] + lines
                      + [".ends vco_core_pgate"])


def core_pairs(path):
    """Instance names of the core's cross-coupled devices: the nfets with a drain or source on
    the tank, and the pfets with their gate on it. An extracted core lists every finger."""
    _, body = core_subckt(path)
    tank = {"tankp", "tankn"}
    pairs = {"nfet": [], "pfet": []}
    for line in body:
        words = line.split()
        if _mosfet(words, "nfet") and tank & {words[1], words[3]}:
            pairs["nfet"].append(words[0])
        elif _mosfet(words, "pfet") and words[2] in tank:
            pairs["pfet"].append(words[0])
    for kind, names in pairs.items():
        if not names:
            raise spice.RunError(f"{os.path.basename(path)}: no {kind} pair in vco_core")
    return pairs


def block_decks(corner, plan, core_decks=1, core_tran=CORE_TRAN):
    """The drive runs of every block at the corner, longest first, with the core's codes
    split over several decks when there are many."""
    common = {"BENCH": os.path.join(ROOT, "bench"), "FREQ": f"{F_DRIVE:g}"}
    core = dict(common, OFFSETS=sweep(plan.offsets), PGATES=sweep(plan.pgates),
                AMPLITUDES=sweep(plan.core_amplitudes), PHASES=sweep((-1,) + plan.phases),
                THIRD=plan.third, PGATE_CORE=pgate_core(corner.netlist),
                STEP=core_tran[0], STOP=core_tran[1], START=core_tran[2])
    cores = []
    for number, codes in enumerate(np.array_split(plan.core_codes, core_decks)):
        run = "core" if core_decks == 1 else f"core_{number}"
        cores.append(spice.deck(corner, "core", f"{run}: vco_core at its bias codes, driven tank",
                                dict(core, CODES=" ".join(map(str, codes))), run=run))
    spice.deck(corner, "var", "var: vco_varactor and vco_vref, driven tank", dict(
        common, VCM=DRIVE_VCM, VTUNE=sweep(plan.vtune), AMPLITUDES=sweep(plan.var_amplitudes),
        STEP=VARACTOR_TRAN[0], STOP=VARACTOR_TRAN[1], START=VARACTOR_TRAN[2]))
    spice.deck(corner, "tank", "tank: vco_bank, vco_buffer, vco_inductor and the fixed loads", dict(
        common, VCM=DRIVE_VCM, BANDS="0 7", AMPLITUDES=sweep(plan.tank_amplitudes),
        STEP=TANK_TRAN[0], STOP=TANK_TRAN[1], START=TANK_TRAN[2],
        AC_POINTS=AC_SWEEP[0], AC_START=f"{AC_SWEEP[1]:g}", AC_STOP=f"{AC_SWEEP[2]:g}",
        FIXED=fixed_loads()))
    return cores + ["var", "tank"]


def oscillation_decks(corner, groups=OSCILLATION_GROUPS):
    names = []
    for bands in groups:
        name = "osc_" + "".join(str(band) for band in bands)
        names.append(spice.deck(corner, "osc", f"{name}: oscillator, bands {bands}",
                                {"BODY": oscillation_body(bands)}, macro=True, run=name))
    return names


# comparison with the oscillator runs

def compare(model, measured):
    """Model against transistors at every band and vtune point."""
    f_run, amp_run, idd_run = measured
    rows = []
    for band in range(BANDS):
        for point, vtune in enumerate(VTUNE_POINTS):
            f, fundamental = model.solve(band, vtune)
            amplitude = model.peak(f, band, vtune, fundamental)
            rows.append({
                "band": band, "vtune_v": vtune,
                "f_model_ghz": f / 1e9, "f_transistor_ghz": f_run[band, point] / 1e9,
                "error_pct": 100 * (f - f_run[band, point]) / f_run[band, point],
                "amp_model_vpk": amplitude, "amp_transistor_vpk": amp_run[band, point],
                "amp_error_pct": 100 * (amplitude - amp_run[band, point]) / amp_run[band, point],
                "idd_ma": 1e3 * idd_run[band, point],
            })
    return rows


def agreement_figures(rows):
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    figures = [
        ("freq_error_max_pct", abs(worst["error_pct"])),
        ("freq_error_band", worst["band"]),
        ("freq_error_vtune_v", worst["vtune_v"]),
        ("amp_error_max_pct", max(abs(row["amp_error_pct"]) for row in rows)),
    ]
    figures += [(f"freq_error_b{row['band']}_v{VTUNE_POINTS.index(row['vtune_v'])}_pct",
                 row["error_pct"]) for row in rows]
    figures += [(f"idd_b{row['band']}_ma", row["idd_ma"])
                for row in rows if row["vtune_v"] == VTUNE_POINTS[MID]]
    return figures


def operating_figures(point):
    return [
        ("op_band", point["band"]),
        ("op_vtune_v", point["vtune"]),
        ("op_amp_vpk", point["amp_vpk"]),
        ("op_c_diff_ff", point["c_diff_f"] * 1e15),
        ("op_g_tank_ms", point["g_tank_s"] * 1e3),
        ("op_q_tank", point["q_tank"]),
        ("kvco_mhz_per_v", point["kvco_hz_per_v"] / 1e6),
        ("k_bias_mhz_per_v", point["k_bias_hz_per_v"] / 1e6),
        ("k_pgate_mhz_per_v", point["k_pgate_hz_per_v"] / 1e6),
    ]


# outputs for the datasheet

def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def curves(model):
    grid = np.round(np.arange(VTUNE_RANGE[0], VTUNE_RANGE[1] + CURVE_STEP_V / 2, CURVE_STEP_V), 4)
    rows = []
    for band in range(BANDS):
        for vtune in grid:
            f, fundamental = model.solve(band, vtune)
            amplitude = model.peak(f, band, vtune, fundamental)
            rows.append({"band": band, "vtune_v": float(vtune), "f_model_ghz": f / 1e9,
                         "amp_model_vpk": amplitude})
    return rows


def report(corner, model, point, rows, terms, clock):
    w = 2 * np.pi * F_DRIVE
    lines = [f"Model bench at {corner.name} ({corner.vdd} V, {corner.temp} C), core and varactor "
             "as given by the corner's cell netlist", "", "Blocks at 2.44 GHz, 1.6 V differential peak"]
    blocks = [
        ("inductor L", f"{model.inductance * 1e9:.3f} nH, series {model.series_r:.2f} ohm, "
                       f"own {model.inductor_c * 1e15:.1f} fF"),
        ("fixed loads", f"{model.fixed(F_DRIVE).imag / w * 1e15:.1f} fF"),
        ("bank unit on", f"{model.bank_on.capacitance(1.6) * 1e15:.2f} fF, "
                         f"{model.bank_on.conductance(1.6) * 1e6:.2f} uS"),
        ("bank unit off", f"{model.bank_off.capacitance(1.6) * 1e15:.2f} fF, "
                          f"{model.bank_off.conductance(1.6) * 1e6:.2f} uS"),
        ("buffer", f"{model.buffer.capacitance(1.6) * 1e15:.2f} fF, "
                   f"{model.buffer.conductance(1.6) * 1e6:.2f} uS"),
    ]
    for (code, offset, pgate), core in sorted(model.cores.items()):
        if offset == 0 and pgate == 0:
            blocks.append((f"core, code {code}", f"{core.capacitance(1.6) * 1e15:.2f} fF, "
                                                  f"{core.conductance(1.6) * 1e3:.3f} mS"))
    for vtune in VTUNE_POINTS:
        blocks.append((f"varactor, vtune {vtune} V",
                       f"{model.varactor.capacitance(vtune, 1.6)[0, 0] * 1e15:.2f} fF"))
    lines += [f"  {name:24s} {value}" for name, value in blocks]
    lines += ["", "Operating point at 2.44 GHz"]
    lines += [f"  {name:24s} {value:.6g}" for name, value in point.items()]
    lines += ["", "Model against transistors",
              "  band  vtune  f model   f run     error   amp model  amp run  idd"]
    lines += [f"  {row['band']:4d}  {row['vtune_v']:5.2f}  {row['f_model_ghz']:.5f}  "
              f"{row['f_transistor_ghz']:.5f}  {row['error_pct']:+.3f}%  {row['amp_model_vpk']:.3f} V"
              f"    {row['amp_transistor_vpk']:.3f} V  {row['idd_ma']:.3f} mA" for row in rows]
    lines += ["", "Phase noise at 1 MHz, model estimate from .noise runs weighted by the ISF"]
    lines += [f"  {name:24s} {value:.6g}" for name, value in terms.items()]
    lines += ["", "Time (wall, ngspice CPU)"]
    lines += [f"  {name:24s} {wall:7.1f} s  {cpu:7.1f} s" for name, wall, cpu in clock.steps]
    with open(os.path.join(corner.folder, "model_report.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    clock = spice.Clock()
    try:
        corner = spice.Corner()
        plan = Plan()
        # --reuse measures the run folder's files again without simulating
        if "--reuse" not in argv[1:]:
            # longest first, so the workers finish together: the core, then the oscillator
            blocks = block_decks(corner, plan)
            spice.run_all(corner, blocks[:1] + oscillation_decks(corner) + blocks[1:], JOBS)
        clock.lap("simulations")

        model = Model.from_blocks(read_blocks(Runs(corner.folder), plan), plan, F_DRIVE)
        measured = read_oscillations(corner.folder, BANDS, len(VTUNE_POINTS))
        rows = compare(model, measured)
        point = model.operating_point()
        write_csv(os.path.join(corner.folder, "model_points.csv"), rows)
        write_csv(os.path.join(corner.folder, "model_curves.csv"), curves(model))
        figures = dict(agreement_figures(rows) + operating_figures(point))
        clock.lap("model")

        terms = noise.estimate(corner, point, pgate_core(corner.netlist),
                               core_pairs(corner.netlist))
        figures.update(terms)
        clock.lap("phase noise")
        report(corner, model, point, rows, terms, clock)
    except (spice.RunError, MeasureError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: {name} is not a finite number", file=sys.stderr)
            sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
