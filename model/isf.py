"""Impulse sensitivity of the running tank, from charge steps in one transient.

We move a small charge from tankn into tankp at 16 instants spread over the cycle, fit a line to
the zero crossings on each side of every step, and take the phase step where the two lines meet
the pulse. A twin run without charge shows the error of those fits, which is subtracted.
"""
import math
import os
import sys

import numpy as np

from model import spice

sys.path.insert(0, os.path.join(spice.ROOT, "measure"))
from waveform import MeasureError, about, falling_crossings, read_wrdata, rising_crossings  # noqa: E402

# injection schedule
INJECTIONS = 16
SETTLE_S = 12e-9
SPACING_CYCLES = 6 + (math.sqrt(5) - 1) / 2
EDGE_S = 5e-12
FLAT_S = 10e-12
PHASE_STEP_RAD = 0.015

# fits
# The amplitude settles within this after a step, so the post-step line starts here.
RECOVERY_S = 1.0e-9
MIN_EDGES = 3
HARMONICS = 3

# At tt (band 3, core and varactor extracted) the ISF's rms moved 0.5 % between 2 and 1 ps
# steps and 2 % between 2 and 4 ps.
STEP_S = 2e-12
SAVE_FROM_S = 8e-9
NODES = ("vtank", "tankp", "tankn", "core_gatep", "core_gaten", "var_gatep", "var_gaten",
         "buf_gatep", "buf_gaten")


def centres(f_hz, count=INJECTIONS, settle=SETTLE_S):
    """Pulse centres. The spacing adds a golden-ratio fraction of a cycle, so the phases fill
    the cycle evenly whatever the count."""
    period = 1.0 / f_hz
    return settle + SPACING_CYCLES * period * np.arange(count)


def pulse_current(charge):
    """Peak current of a trapezoid pulse that carries the charge."""
    return charge / (EDGE_S + FLAT_S)


def pwl(times, current):
    """PWL text of a trapezoid pulse centred on each time."""
    half = EDGE_S + FLAT_S / 2
    points = ["0 0"]
    for centre in times:
        start = centre - half
        for t, value in ((start, 0.0), (start + EDGE_S, current),
                         (start + EDGE_S + FLAT_S, current), (centre + half, 0.0)):
            points.append(f"{t:.6e} {value:.6e}")
    return " ".join(points)


def charge_for(c_diff_f, amp_vpk, step_rad=PHASE_STEP_RAD):
    """Charge whose greatest phase step on an ideal tank of the same C and amplitude is step_rad."""
    return step_rad * c_diff_f * amp_vpk


def point_values(point):
    """Placeholder values that every deck of the estimate takes from its operating point."""
    return {"BAND": point["band"], "VTUNE": point["vtune"], "CODE": point["code"],
            "BENCH": os.path.join(spice.ROOT, "bench")}


def deck_values(point, times, charge, output):
    """Placeholder values of bench/model/isf.sp for one run."""
    spacing = times[1] - times[0] if len(times) > 1 else SETTLE_S
    return {
        **point_values(point),
        "PULSES": pwl(times, pulse_current(charge)),
        "STEP": f"{STEP_S:.3e}", "SAVE_FROM": f"{SAVE_FROM_S:.3e}",
        "STOP": f"{times[-1] + spacing:.4e}", "OUTPUT": output,
    }


# phase steps

def edges(t, v):
    """Zero crossings of v as (time, cycle index), falling ones half a cycle after the rising."""
    rising, _ = rising_crossings(t, v)
    falling, _ = falling_crossings(t, v)
    if len(rising) < 2:
        raise MeasureError(f"{len(rising)} rising zero crossings, no full cycle")
    times = np.concatenate((rising, falling))
    index = np.concatenate((np.arange(len(rising), dtype=float),
                            np.searchsorted(rising, falling) - 0.5))
    kind = np.concatenate((np.zeros(len(rising)), np.ones(len(falling))))
    return times, index, kind


def line_fit(times, index, kind, start, stop):
    """Line through the crossing times inside [start, stop] against cycle index: offset and
    period. The falling crossings get an offset of their own, for an uneven duty cycle."""
    inside = (times > start) & (times < stop)
    if np.count_nonzero(inside & (kind == 0)) < MIN_EDGES:
        raise MeasureError(f"fewer than {MIN_EDGES} rising crossings between "
                           f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    columns = [np.ones(np.count_nonzero(inside)), index[inside]]
    if np.any(kind[inside] == 1):
        columns.append(kind[inside])
    solution = np.linalg.lstsq(np.column_stack(columns), times[inside], rcond=None)[0]
    return solution[0], solution[1]


def phase_steps(t, v, times):
    """Injection phase x (v = A cos x, peak at x = 0) and phase step of each pulse."""
    if len(times) < 2:
        raise MeasureError(f"{len(times)} injections, the fits need two or more")
    crossings = edges(t, v)
    half = EDGE_S + FLAT_S / 2
    phases, steps = [], []
    for k, centre in enumerate(times):
        before = times[k - 1] + RECOVERY_S if k else centre - (times[1] - times[0])
        after = times[k + 1] - half if k + 1 < len(times) else t[-1]
        offset, period = line_fit(*crossings, before, centre - half)
        cycle = (centre - offset) / period
        post_offset, post_period = line_fit(*crossings, centre + RECOVERY_S, after)
        shift = post_offset + post_period * cycle - centre
        phases.append((2 * math.pi * (cycle - math.floor(cycle)) - math.pi / 2) % (2 * math.pi))
        steps.append(-2 * math.pi * shift / period)
    return np.array(phases), np.array(steps)


# Fourier fit

def basis(x, harmonics=HARMONICS):
    x = np.asarray(x, dtype=float)
    columns = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * x), np.sin(n * x)]
    return np.column_stack(columns)


class Isf:
    """h(x) in rad/C for charge moved from tankn into tankp at phase x (v = A cos x)."""

    def __init__(self, coefficients, phases=None, values=None):
        self.coefficients = np.asarray(coefficients, dtype=float)
        self.phases = phases
        self.values = values

    def __call__(self, x):
        return basis(x, (len(self.coefficients) - 1) // 2) @ self.coefficients

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        c = self.coefficients
        return float(math.sqrt(c[0] ** 2 + np.sum(c[1:] ** 2) / 2))

    def harmonic(self, n):
        """Magnitude of the n-th harmonic."""
        return float(math.hypot(self.coefficients[2 * n - 1], self.coefficients[2 * n]))

    @property
    def residual(self):
        """rms of the measured points about the fit."""
        return float(np.sqrt(np.mean((self.values - self(self.phases)) ** 2)))


def fit(phases, values, harmonics=HARMONICS):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) < 2 * harmonics + 2:
        raise MeasureError(f"{len(phases)} injections, at least {2 * harmonics + 2} needed "
                           f"for {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a phase step is not a finite number")
    coefficients = np.linalg.lstsq(basis(phases, harmonics), values, rcond=None)[0]
    return Isf(coefficients, phases, values)


def run_steps(path, times):
    """Injection phases and phase steps read from an ISF run's waveform file."""
    with about(os.path.basename(path)):
        t, columns = read_wrdata(path, ["vtank"])
        if t[-1] < times[-1] + RECOVERY_S:
            raise MeasureError(f"ends at {t[-1] * 1e9:.2f} ns, before the last step settles")
        return phase_steps(t, columns["vtank"], times)


def extract(path, times, charge, reference=None):
    """Isf from an ISF run, its pulse centres and the charge of each pulse.

    reference holds the steps that the same run without charge gives. They are subtracted,
    which removes the error that a slowly settling frequency leaves in the line fits.
    """
    if charge == 0:
        raise MeasureError("zero injected charge")
    phases, steps = run_steps(path, times)
    if reference is not None:
        steps = steps - reference
    return fit(phases, steps / charge)


# node voltages for the quasi-static noise runs

def cycle_nodes(path, before, phases):
    """Every saved node at the given phases of the last full cycle that ends before `before`."""
    with about(os.path.basename(path)):
        t, columns = read_wrdata(path, NODES)
        rising, _ = rising_crossings(t, columns["vtank"])
        complete = np.nonzero(rising[1:] < before - EDGE_S - FLAT_S)[0]
        if len(complete) == 0:
            raise MeasureError(f"no full cycle before {before * 1e9:.2f} ns")
        start, stop = rising[complete[-1]], rising[complete[-1] + 1]
        at = start + ((np.asarray(phases) + math.pi / 2) % (2 * math.pi)) / (2 * math.pi) \
            * (stop - start)
        return {name: np.interp(at, t, columns[name]) for name in NODES}
