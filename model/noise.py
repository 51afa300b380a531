"""Phase noise at 1 MHz offset, as an estimate from .noise runs.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
estimate weights quasi-static .noise runs at held phases of the cycle by the impulse
sensitivity that charge steps in a transient give (model.isf), and adds the low-frequency
noise that reaches the varactor and core gates through Kvco and K_bias, and the core pairs'
own flicker noise through the frequency's slope against a common shift of their gates.
"""
import math
import os
import re
import sys

import numpy as np

from model import isf, spice
# model.isf has put measure/ on the path
from waveform import MeasureError, about, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
PHASES = 16
JOBS = 2

# rms phase step of the run without charge, against the run with it
RESOLUTION = 0.10
# the fit's rms residual against the ISF's own rms
FIT_RESIDUAL = 0.10

# summed device contributions must give back ngspice's total within this
SUM_TOLERANCE = 0.02


# the equations

def leeson(f0, fm, q_tank, rp, amplitude, noise_factor, kelvin):
    """Leeson's L(fm), linear, for differential peak amplitude and differential Rp."""
    signal = amplitude ** 2 / (2 * rp)
    return 2 * noise_factor * BOLTZMANN * kelvin / signal * (f0 / (2 * q_tank * fm)) ** 2


def white_isf(h, s_diff, fm):
    """L(fm) from white noise: mean over the cycle of h(x)^2 S(x), over 2 (2 pi fm)^2.

    h in rad/C and S the single-sided differential noise current density in A^2/Hz, both at
    the same evenly spaced phases.
    """
    h, s_diff = np.asarray(h), np.asarray(s_diff)
    return float(np.mean(h ** 2 * s_diff)) / (2 * (2 * math.pi * fm) ** 2)


def flicker_isf(h, s_sources, fm):
    """L(fm) from slow noise: for each source, its density shaped over the cycle weights h, and
    the weighted DC part converts. Sources are independent, so their terms add.

    s_sources is [source, phase] in A^2/Hz at fm.
    """
    h = np.asarray(h)
    weighted = np.mean(h * np.sqrt(np.asarray(s_sources)), axis=-1)
    return float(np.sum(weighted ** 2)) / (2 * (2 * math.pi * fm) ** 2)


def low_frequency(k_hz_per_v, s_v, fm):
    """L(fm) from a noise voltage s_v (V^2/Hz) that moves the frequency by k Hz/V."""
    return k_hz_per_v ** 2 * s_v / (2 * fm ** 2)


def dbc(value):
    if not value > 0:
        raise MeasureError(f"a phase-noise term of {value} is not positive")
    return 10 * math.log10(value)


# ngspice noise files

def _header(path):
    label = os.path.basename(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{label}: missing")
    with open(path, errors="replace") as handle:
        return handle.readline().lower().split()


def _generator(name, names):
    """True for a generator that ngspice lists under a device (NAME.1overf, NAME_thermal)."""
    return any(name[:k] in names for k, char in enumerate(name) if char in "._")


def _density(path, fm, select, totals=False):
    """Squared densities at fm of the output total and of every contribution that passes
    select, or of every device total that does."""
    header = _header(path)
    names = {name for name in header if name.startswith("onoise") and name != "onoise_spectrum"}
    chosen = [name for name in header if name in names and select(name)
              and not (totals and _generator(name, names))]
    with about(os.path.basename(path)):
        frequency, columns = read_wrdata(path, ["onoise_spectrum"] + chosen)
        if not frequency[0] <= fm <= frequency[-1]:
            raise MeasureError(f"{fm:.4g} Hz is outside the run's frequencies")
    return {name: float(np.interp(fm, frequency, column)) ** 2
            for name, column in columns.items()}


def _total(densities):
    return densities["onoise_spectrum"]


def _contributions(densities):
    return {name: value for name, value in densities.items() if name != "onoise_spectrum"}


def _group(densities, part):
    return sum(value for name, value in densities.items() if f".xvco.{part}." in name)


def gate_noise(path, fm):
    """Device totals of a low-frequency gate run at fm, which must add up to its output."""
    densities = _density(path, fm, lambda name: True, totals=True)
    share = sum(_contributions(densities).values()) / _total(densities)
    if abs(share - 1) > SUM_TOLERANCE:
        raise MeasureError(f"{os.path.basename(path)}: device contributions sum to "
                           f"{share:.3f} of the total")
    return densities


# flicker generators of the core's own devices, as ngspice names them
CORE_FLICKER = re.compile(r"^onoise\.m\.xcore\.([^.]+)\..*\.1overf$")


def pair_flicker(path, fm, devices):
    """Flicker density (V^2/Hz) at fm of one core pair, referred to the run's input, which is a
    common shift of the pair's gates: the pair's generators at the output over the gain."""
    label = os.path.basename(path)
    header = _header(path)
    wanted = {device.lower() for device in devices}
    chosen = {}
    for name in header:
        match = CORE_FLICKER.match(name)
        if match and match.group(1) in wanted:
            chosen[name] = match.group(1)
    missing = sorted(wanted - set(chosen.values()))
    if missing:
        raise MeasureError(f"{label}: no flicker generator for {', '.join(missing)}")
    with about(label):
        frequency, columns = read_wrdata(path, ["onoise_spectrum", "inoise_spectrum"]
                                         + list(chosen))
        if not frequency[0] <= fm <= frequency[-1]:
            raise MeasureError(f"{fm:.4g} Hz is outside the run's frequencies")
    at = {name: float(np.interp(fm, frequency, column)) ** 2 for name, column in columns.items()}
    if not at["inoise_spectrum"] > 0:
        raise MeasureError(f"{label}: no input-referred noise")
    power_gain = at["onoise_spectrum"] / at["inoise_spectrum"]
    return sum(at[name] for name in chosen) / power_gain


def phase_noise(stems, f0, fm):
    """From the quasi-static runs, phase by phase: the differential noise current density at
    f0, the core's share of it, and every flicker generator's density at fm as [source, phase]."""
    s_white, s_core, flicker = [], [], []
    for stem, count in stems:
        for k in range(count):
            white = _density(f"{stem}_white_{k}.txt", f0, lambda name: ".xvco.xcore." in name,
                             totals=True)
            s_white.append(_total(white))
            s_core.append(_group(_contributions(white), "xcore"))
            flicker.append(_contributions(_density(f"{stem}_low_{k}.txt", fm,
                                                   lambda name: name.endswith(".1overf"))))
    sources = sorted(flicker[0]) if flicker else []
    if not sources:
        raise MeasureError("no flicker generators in the low-frequency noise files")
    if any(sorted(phase) != sources for phase in flicker):
        raise MeasureError("the flicker generators differ between phases")
    matrix = np.array([[phase[name] for phase in flicker] for name in sources])
    return np.array(s_white), np.array(s_core), matrix


# runs

def _deck_as(corner, template, name, values, macro=True):
    """Write bench/model/TEMPLATE.sp into the run folder as NAME.sp."""
    title = (f"{name}: phase-noise estimate at band {values['BAND']}, vtune {values['VTUNE']} V, "
             f"code {values['CODE']}")
    return spice.deck(corner, template, title, values, macro=macro, run=name)


def _check_operating_point(corner, names):
    """ngspice falls back to a transient operating point when its own fails, without an
    error, so the logs are read for it."""
    for name in names:
        with open(os.path.join(corner.folder, f"{name}.log"), errors="replace") as handle:
            if "transient op started" in handle.read().lower():
                raise spice.RunError(f"{name}.sp: the operating point failed")


def _span(f):
    return {"LOW": f"{0.99 * f:.6e}", "HIGH": f"{1.01 * f:.6e}"}


def _vector_text(values):
    return " ".join(f"{value:.6f}" for value in values)


def _elapsed(label, clock):
    wall, cpu = clock.total()
    print(f"noise: {label}: {wall:.1f} s wall, {cpu:.1f} s CPU", file=sys.stderr)


def simulate(corner, point, core, phases=PHASES, jobs=JOBS):
    """Write and run every deck of the estimate in the run folder. core is the text of
    vco_core_pgate, for the pairs' flicker run."""
    start = spice.Clock()
    f0 = point["f_hz"]
    times = isf.centres(f0)
    charge = isf.charge_for(point["c_diff_f"], point["amp_vpk"])
    base = isf.point_values(point)

    # ISF run, its twin without charge, and the low-frequency run
    runs = []
    for name, amount in (("isf_step", charge), ("isf_ref", 0.0)):
        runs.append(_deck_as(corner, "isf", name, isf.deck_values(point, times, amount, f"{name}.txt")))
    low_span = {f"F_{key}": value for key, value in _span(OFFSET_HZ).items()}
    runs.append(_deck_as(corner, "noise_low", "noise_low", dict(base, **low_span)))
    runs.append(_deck_as(corner, "cm_flicker", "cm_flicker",
                         dict(base, **low_span, PGATE_CORE=core), macro=False))
    spice.run_all(corner, runs, jobs)
    _check_operating_point(corner, ["noise_low", "cm_flicker"])
    _elapsed("ISF and low-frequency runs", start)

    # quasi-static noise at evenly spaced phases of the cycle before the first step
    nodes = isf.cycle_nodes(os.path.join(corner.folder, "isf_step.txt"), times[0],
                            _phases(phases))
    white_span = {f"F_WHITE_{key}": value for key, value in _span(f0).items()}
    names = []
    for number, group in enumerate(_groups(phases, jobs)):
        values = dict(base, **low_span, **white_span, PHASES=len(group),
                      OUTPUT=f"noise_phase{number}")
        values.update({name.upper(): _vector_text(nodes[name][group])
                       for name in isf.NODES if name != "vtank"})
        names.append(_deck_as(corner, "noise_phase", f"noise_phase{number}", values))
    spice.run_all(corner, names, jobs)
    _check_operating_point(corner, names)
    _elapsed("all runs", start)


def _phases(count):
    return 2 * math.pi * np.arange(count) / count


def _groups(phases, jobs):
    return np.array_split(np.arange(phases), max(1, jobs))


def analyse(corner, point, pairs, phases=PHASES, jobs=JOBS):
    """Figures from the files that simulate() left in the run folder. pairs holds the
    instance names of the core's nfet and pfet pair devices."""
    f0, fm = point["f_hz"], OFFSET_HZ
    kelvin = corner.temp + 273.15
    q_max = point["c_diff_f"] * point["amp_vpk"]
    times = isf.centres(f0)
    charge = isf.charge_for(point["c_diff_f"], point["amp_vpk"])

    # ISF, corrected by its twin, and the resolution
    _, reference = isf.run_steps(os.path.join(corner.folder, "isf_ref.txt"), times)
    h = isf.extract(os.path.join(corner.folder, "isf_step.txt"), times, charge, reference)
    resolution = math.sqrt(np.mean(reference ** 2)) / math.sqrt(np.mean((h.values * charge) ** 2))
    if resolution > RESOLUTION:
        raise MeasureError(f"phase steps without charge are {100 * resolution:.1f} % of those "
                           f"with it, more than {100 * RESOLUTION:.0f} %")
    if h.residual > FIT_RESIDUAL * h.rms:
        raise MeasureError(f"ISF fit residual is {100 * h.residual / h.rms:.1f} % of its rms")

    # device and tank noise over the cycle
    stems = [(os.path.join(corner.folder, f"noise_phase{number}"), len(group))
             for number, group in enumerate(_groups(phases, jobs))]
    s_white, s_core, flicker = phase_noise(stems, f0, fm)

    # low-frequency noise on the gates
    var = gate_noise(os.path.join(corner.folder, "noise_low_var.txt"), fm)
    core = gate_noise(os.path.join(corner.folder, "noise_low_core.txt"), fm)

    # each pair's flicker, referred to a common shift of its gates
    s_nfet = pair_flicker(os.path.join(corner.folder, "cm_flicker_n.txt"), fm, pairs["nfet"])
    s_pfet = pair_flicker(os.path.join(corner.folder, "cm_flicker_p.txt"), fm, pairs["pfet"])

    # Every MOSFET's 1/f generator, each finger on its own, is an independent source.
    h_x = h(_phases(phases))
    kvco, k_bias = point["kvco_hz_per_v"], point["k_bias_hz_per_v"]
    cm_nfet = low_frequency(k_bias, s_nfet, fm)
    cm_pfet = low_frequency(point["k_pgate_hz_per_v"], s_pfet, fm)
    terms = {
        "tank_device": white_isf(h_x, s_white, fm),
        "flicker": flicker_isf(h_x, flicker, fm),
        "rv": low_frequency(kvco, _group(var, "xvar"), fm),
        "vvar": low_frequency(kvco, _group(var, "xvref"), fm),
        "bias": low_frequency(k_bias, _total(core), fm),
        "cm_flicker": cm_nfet + cm_pfet,
    }
    varactor_total = low_frequency(kvco, _total(var), fm)
    total = (terms["tank_device"] + terms["flicker"] + varactor_total + terms["bias"]
             + terms["cm_flicker"])

    rp = 1 / point["g_tank_s"]
    noise_factor = float(np.mean(s_white)) / (4 * BOLTZMANN * kelvin / rp)
    figures = {f"pn_{name}_dbc": dbc(value) for name, value in terms.items()}
    figures.update({
        "pn_1mhz_dbc": dbc(total),
        "pn_varactor_dbc": dbc(varactor_total),
        "pn_cm_flicker_nfet_dbc": dbc(cm_nfet),
        "pn_cm_flicker_pfet_dbc": dbc(cm_pfet),
        "leeson_dbc": dbc(leeson(f0, fm, point["q_tank"], rp, point["amp_vpk"], noise_factor,
                                 kelvin)),
        "noise_factor": noise_factor,
        "core_noise_share": float(np.mean(s_core) / np.mean(s_white)),
        "isf_rms": h.rms * q_max,
        "isf_dc": h.dc * q_max,
        "isf_c1": h.harmonic(1) * q_max,
        "isf_c3": h.harmonic(3) * q_max,
        "isf_resolution": resolution,
        "gate_noise_var_nv": math.sqrt(_total(var)) * 1e9,
        "gate_noise_core_nv": math.sqrt(_total(core)) * 1e9,
        "flicker_nfet_pair_nv": math.sqrt(s_nfet) * 1e9,
        "flicker_pfet_pair_nv": math.sqrt(s_pfet) * 1e9,
    })
    return figures


def estimate(corner, point, core, pairs, phases=PHASES, jobs=JOBS):
    """Phase-noise figures in dBc/Hz at 1 MHz for one operating point, as an estimate from
    .noise runs. point holds band, vtune, code, f_hz, amp_vpk (differential peak), c_diff_f,
    g_tank_s, q_tank, kvco_hz_per_v, k_bias_hz_per_v and k_pgate_hz_per_v."""
    start = spice.Clock()
    simulate(corner, point, core, phases, jobs)
    figures = analyse(corner, point, pairs, phases, jobs)
    _elapsed("estimate", start)
    print("noise: the phase-noise figures are an estimate from .noise runs, weighted by the ISF "
          "of a transient run", file=sys.stderr)
    return figures
