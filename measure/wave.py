"""Waveform measurements on ngspice wrdata output."""
import os
import sys

import numpy as np

MIN_AMPLITUDE = 0.5
SETTLE_CYCLES = 20
SETTLE_TOLERANCE = 0.01


class MeasureError(Exception):
    pass


def run_folder(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    return folder


def read_wrdata(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled ({error})")
    if data.shape[0] < 2 or data.shape[1] % 2:
        raise MeasureError(f"{path}: {data.shape} is no set of (x, y) column pairs")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not a number in the data")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return t, [data[:, k] for k in range(1, data.shape[1], 2)]


def rising_crossings(t, v, level=0.0):
    x = v - level
    k = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def cycle_envelope(t, v):
    """Half of max - min over each period between rising crossings."""
    edges = rising_crossings(t, v)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising zero crossings")
    amplitude = []
    for start, stop in zip(edges[:-1], edges[1:]):
        window = v[(t >= start) & (t < stop)]
        amplitude.append((window.max() - window.min()) / 2 if len(window) else 0.0)
    return edges, np.array(amplitude)


def settled_oscillation(t, v):
    """Frequency and amplitude of a settled oscillation, else MeasureError."""
    edges, amplitude = cycle_envelope(t, v)
    if len(amplitude) < SETTLE_CYCLES:
        raise MeasureError(f"only {len(amplitude)} cycles, {SETTLE_CYCLES} needed")
    last = amplitude[-SETTLE_CYCLES:]
    final = last.mean()
    if final < MIN_AMPLITUDE:
        raise MeasureError(f"envelope {final:.3f} V under {MIN_AMPLITUDE} V")
    deviation = np.max(np.abs(last - final)) / final
    if deviation > SETTLE_TOLERANCE:
        raise MeasureError(f"envelope not settled, {100 * deviation:.2f} % over the last {SETTLE_CYCLES} cycles")
    periods = np.diff(edges[-SETTLE_CYCLES - 1:])
    return 1.0 / periods.mean(), final


def frequency(t, v, cycles):
    edges = rising_crossings(t, v)
    if len(edges) < cycles + 1:
        raise MeasureError(f"only {len(edges)} rising crossings, {cycles + 1} needed")
    return 1.0 / np.diff(edges[-cycles - 1:]).mean()


def main(measure, argv):
    try:
        for name, value in measure(run_folder(argv)):
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
