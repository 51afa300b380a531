"""Differential admittance of each tank block from the model bench's drive runs."""
import os
import re
import sys

import numpy as np

from model.spice import ROOT

sys.path.insert(0, os.path.join(ROOT, "measure"))
from waveform import MeasureError, about, harmonics, read_wrdata  # noqa: E402

F_DRIVE = 2.44e9
CYCLES = 8
ORDERS = (1, 3)
SETTLE_TOLERANCE = 0.005


def drive_run(path, current, f=F_DRIVE, cycles=CYCLES, orders=ORDERS):
    """Voltage and current phasors at each order over the last cycles of a drive run.

    The phasors are turned so that the fundamental of the voltage is real. The cycles before
    them must give the same fundamental Y_d within SETTLE_TOLERANCE, or the block's own bias
    was still moving and the figure would depend on the run length.
    """
    label = os.path.basename(path)
    with about(label):
        t, columns = read_wrdata(path, ["vd", current])
        window = cycles / f
        if t[-1] - t[0] < 2 * window * (1 - 1e-6):
            raise MeasureError(f"{(t[-1] - t[0]) * 1e9:.2f} ns kept, {2 * window * 1e9:.2f} needed")
        fits = []
        for stop in (t[-1], t[-1] - window):
            inside = (t >= stop - window - 1e-15) & (t <= stop + 1e-15)
            voltage = harmonics(t[inside], columns["vd"][inside], f, orders)
            if abs(voltage[0]) < 1e-3:
                raise MeasureError("no drive at the tank frequency")
            turn = np.exp(-1j * np.angle(voltage[0]) * np.asarray(orders))
            fits.append((voltage * turn, harmonics(t[inside], columns[current][inside], f, orders) * turn))
        (voltage, current_phasors), (before_v, before_i) = fits
        last, before = current_phasors[0] / voltage[0], before_i[0] / before_v[0]
        if abs(last - before) > SETTLE_TOLERANCE * abs(last):
            raise MeasureError(f"{current} moved {100 * abs(last - before) / abs(last):.2f} % "
                               f"over the last {cycles} cycles")
    return voltage, current_phasors


def drive_admittance(path, current, f=F_DRIVE, cycles=CYCLES):
    """Y_d = I_d / V_d at the fundamental over the last cycles of a drive run."""
    voltage, current_phasors = drive_run(path, current, f, cycles)
    return current_phasors[0] / voltage[0]


def third_harmonic(runs, code, amplitude, phases):
    """The core's third-harmonic behaviour at one amplitude, from a plain drive run and two runs
    with a third harmonic added at two phases.

    Returns I3 of the plain run, and the maps m1 and m3 that give the change of the fundamental
    and third-harmonic current for a third-harmonic voltage x + j y: dI = m[0] x + m[1] y.
    """
    voltage, current = drive_run(runs.core(code, 0.0, 0.0, amplitude), "id")
    y1 = current[0] / voltage[0]
    steps, d1, d3 = [], [], []
    for phase in phases:
        v, i = drive_run(runs.core(code, 0.0, 0.0, amplitude, phase), "id")
        steps.append(v[1] - voltage[1])
        d1.append(i[0] - y1 * v[0])
        d3.append(i[1] - current[1])
    basis = np.array([[step.real for step in steps], [step.imag for step in steps]])
    if abs(np.linalg.det(basis)) < 1e-6 * np.max(np.abs(basis)) ** 2:
        raise MeasureError(f"core, code {code}: third-harmonic runs do not span two phases")
    inverse = np.linalg.inv(basis)
    return current[1], np.array(d1) @ inverse, np.array(d3) @ inverse


def ac_admittance(path, names):
    """Frequency and complex Y_d of each named block from the .ac run (NAME_re, NAME_im)."""
    label = os.path.basename(path)
    with about(label):
        columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
        f, data = read_wrdata(path, columns)
    return f, {name: data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in names}


def label(value):
    """A sweep value as the deck's foreach writes it into a file name."""
    return f"{value:g}"


class Runs:
    """File names of the drive runs, shared by the deck writer and the reader."""

    def __init__(self, folder):
        self.folder = folder

    def core(self, code, offset, pgate, amplitude, phase=-1):
        return os.path.join(self.folder, f"core_c{code}_o{label(offset)}_g{label(pgate)}"
                                         f"_p{label(phase)}_a{label(amplitude)}.txt")

    def varactor(self, vtune, amplitude):
        return os.path.join(self.folder, f"var_t{label(vtune)}_a{label(amplitude)}.txt")

    def tank(self, band, amplitude):
        return os.path.join(self.folder, f"tank_b{band}_a{label(amplitude)}.txt")

    def tank_ac(self):
        return os.path.join(self.folder, "tank_ac.txt")


def read_blocks(runs, plan):
    """Every block's Y_d at F_DRIVE over the plan's sweeps, and the .ac blocks against f.

    The core tables are indexed [code, shift, amplitude], with the shift on vbn in core and on
    the pfet gates in core_pgate, the varactor [vtune, amplitude], and bank (units off and on)
    and buffer [amplitude].
    """
    core = np.array([[[drive_admittance(runs.core(code, offset, 0.0, amplitude), "id")
                       for amplitude in plan.core_amplitudes]
                      for offset in plan.offsets]
                     for code in plan.core_codes])
    core_pgate = np.array([[[drive_admittance(runs.core(code, 0.0, pgate, amplitude), "id")
                             for amplitude in plan.core_amplitudes]
                            for pgate in plan.pgates]
                           for code in plan.core_codes])
    varactor = np.array([[drive_admittance(runs.varactor(vtune, amplitude), "id")
                          for amplitude in plan.var_amplitudes]
                         for vtune in plan.vtune])
    third = [[third_harmonic(runs, code, amplitude, plan.phases)
              for amplitude in plan.core_amplitudes]
             for code in plan.core_codes]
    bank = {band: np.array([drive_admittance(runs.tank(band, amplitude), "bank_id")
                            for amplitude in plan.tank_amplitudes])
            for band in (0, 7)}
    buffer = np.array([drive_admittance(runs.tank(0, amplitude), "buffer_id")
                       for amplitude in plan.tank_amplitudes])
    f, small = ac_admittance(runs.tank_ac(), ("ind", "fixed"))
    return {"core": core, "core_pgate": core_pgate,
            "core_i3": np.array([[entry[0] for entry in row] for row in third]),
            "core_m1": np.array([[entry[1] for entry in row] for row in third]),
            "core_m3": np.array([[entry[2] for entry in row] for row in third]),
            "varactor": varactor, "bank_off": bank[0] / 7, "bank_on": bank[7] / 7,
            "buffer": buffer, "ac_f": f, "inductor": small["ind"], "fixed": small["fixed"]}


def band_codes(path=os.path.join(ROOT, "bench", "codes.sp")):
    """Bias code of each band from the benches' code table."""
    with open(path) as handle:
        text = handle.read()
    pairs = re.findall(r"band\s*==\s*(\d)\s*\?\s*(\d)", text)
    default = re.search(r":\s*(\d)\s*}", text)
    codes = {int(band): int(code) for band, code in pairs}
    missing = [band for band in range(8) if band not in codes]
    if default is None or len(missing) > 1:
        raise MeasureError(f"{os.path.basename(path)}: no code table for bands {missing}")
    for band in missing:
        codes[band] = int(default.group(1))
    return [codes[band] for band in range(8)]


class Plan:
    """Sweeps of the drive runs.

    codes is the bias code of each band. The core runs cover every code of the table, or
    core_codes when given, each with DC shifts on vbn (offsets) and on the pfet gates (pgates).
    Shifts of (0,) leave the core at its own bias, which is all that the frequency and
    amplitude need. wide stretches every amplitude sweep down to 1.0 V and up to 2.4 V, for
    codes whose amplitude falls outside those of the table's codes.
    """

    def __init__(self, codes=None, core_codes=None, shifts=(-0.02, 0.0, 0.02), wide=False):
        self.codes = band_codes() if codes is None else list(codes)
        self.core_codes = tuple(sorted(set(self.codes) if core_codes is None else core_codes))
        if 0.0 not in shifts:
            raise MeasureError("the core's gate shifts must include 0")
        self.offsets = tuple(shifts)
        self.pgates = tuple(shifts)
        # third harmonic, relative to the fundamental, and its phases
        self.third = 0.04
        self.phases = (0, 90)
        self.vtune = tuple(np.round(np.linspace(0.2, 1.5, 7), 4))
        if wide:
            self.core_amplitudes = (1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4)
            self.var_amplitudes = (1.0, 1.35, 1.7, 2.05, 2.4)
            self.tank_amplitudes = (1.0, 1.7, 2.4)
        else:
            self.core_amplitudes = (1.2, 1.4, 1.6, 1.8, 2.0)
            self.var_amplitudes = (1.2, 1.5, 1.8, 2.1)
            self.tank_amplitudes = (1.2, 1.6, 2.0)
