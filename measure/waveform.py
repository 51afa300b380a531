"""Waveform measurements on ngspice wrdata output (wr_singlescale with wr_vecnames)."""
import os
import sys
import warnings
from contextlib import contextmanager

import numpy as np

MIN_AMPLITUDE = 0.5
SETTLE_CYCLES = 20
SETTLE_TOLERANCE = 0.01
MIN_ROWS = 3


class MeasureError(Exception):
    pass


def run_folder(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    return folder


@contextmanager
def about(label):
    """Name the file in any MeasureError raised inside."""
    try:
        yield
    except MeasureError as error:
        message = str(error)
        if not message.startswith(f"{label}:"):
            message = f"{label}: {message}"
        raise MeasureError(message) from None


# reading

def _column(header, name):
    """Index of a vector, written either as NAME or as v(NAME)."""
    hits = [k for k, label in enumerate(header) if label in (name, f"v({name})")]
    if len(hits) > 1:
        raise MeasureError(f"vector {name} appears {len(hits)} times")
    return hits[0] if hits else None


def read_wrdata(path, names, optional=()):
    """Time and a dict of the named vectors; optional names may be absent."""
    label = os.path.basename(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{label}: missing")
    with open(path) as handle:
        try:
            header = handle.readline().lower().split()
            if not header or not header[0][0].isalpha():
                raise MeasureError(f"{label}: no header row of vector names")
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            # UnicodeDecodeError lands here too, from a binary file
            reason = str(error).splitlines()[0]
            raise MeasureError(f"{label}: garbled row ({reason})") from None
    if data.shape[0] < MIN_ROWS:
        raise MeasureError(f"{label}: {data.shape[0]} rows, at least {MIN_ROWS} needed")
    if data.shape[1] != len(header):
        raise MeasureError(f"{label}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise MeasureError(f"{label}: NaN or infinite value on line {row}")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        row = int(np.nonzero(np.diff(t) <= 0)[0][0]) + 3
        raise MeasureError(f"{label}: {header[0]} does not increase on line {row}")

    columns = {}
    for name in list(names) + list(optional):
        try:
            k = _column(header, name)
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}")
        if k is None:
            if name in optional:
                continue
            raise MeasureError(f"{label}: no vector {name}")
        columns[name] = data[:, k]
    return t, columns


# basic measures

def rising_crossings(t, v, level=0.0):
    """Interpolated times where v rises through level, with the sample index after each."""
    x = v - level
    k = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k]), k + 1


def falling_crossings(t, v, level=0.0):
    return rising_crossings(t, -v, -level)


def _vertex(t, v, j):
    """Extremum of the parabola through samples j - 1, j, j + 1 (uneven spacing allowed)."""
    if j <= 0 or j >= len(v) - 1:
        return v[j]
    t0, t1, t2 = t[j - 1] - t[j], 0.0, t[j + 1] - t[j]
    y0, y1, y2 = v[j - 1], v[j], v[j + 1]
    # divided differences, quadratic about sample j
    d01 = (y1 - y0) / (t1 - t0)
    d12 = (y2 - y1) / (t2 - t1)
    a = (d12 - d01) / (t2 - t0)
    b = d01 - a * t0
    if a == 0:
        return y1
    peak = y1 - b * b / (4 * a)
    # keep the refinement local, so a kink never throws the peak far out
    low, high = min(y0, y1, y2), max(y0, y1, y2)
    span = high - low
    return float(np.clip(peak, low - span, high + span))


def cycles(t, v):
    """Rising crossings of v and, for each cycle between two of them, its max and min."""
    edges, index = rising_crossings(t, v)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising zero crossings, no full cycle")
    peaks, troughs = [], []
    for start, stop in zip(index[:-1], index[1:]):
        # include the sample before each crossing so a short cycle still has a trough
        segment = slice(start - 1, stop + 1)
        window = v[segment]
        peaks.append(_vertex(t, v, start - 1 + int(np.argmax(window))))
        troughs.append(_vertex(t, v, start - 1 + int(np.argmin(window))))
    return edges, np.array(peaks), np.array(troughs)


def envelope(t, v):
    """Cycle edges and half the peak-to-peak of each cycle."""
    edges, peaks, troughs = cycles(t, v)
    return edges, (peaks - troughs) / 2


def frequency(edges, count):
    """Mean frequency over the last count periods of a crossing list."""
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges) - 1} cycles, {count} needed")
    return count / (edges[-1] - edges[-count - 1])


def divider_frequency(t, vdiv, count, min_swing=0.1):
    """Divider output frequency over its last count cycles, if it still toggles at the end."""
    late = t > (t[0] + t[-1]) / 2
    half = (vdiv[late].max() - vdiv[late].min()) / 2
    if half < min_swing:
        raise MeasureError(f"divider swing {half:.3f} V is under {min_swing} V")
    edges, _ = rising_crossings(t, vdiv)
    f = frequency(edges, count)

    # a divider that stalls keeps its old edges, so its last edge must be recent
    if t[-1] - edges[-1] > 2 / f:
        raise MeasureError(f"divider stops toggling at {edges[-1] * 1e9:.2f} ns")
    return f


def harmonics(t, v, f, orders):
    """Complex amplitudes V of v at each order of f, v = Re(V exp(j n w t)), fitted together
    with a DC term."""
    w = 2 * np.pi * f * np.asarray(t)[:, None] * np.asarray(orders)[None, :]
    basis = np.hstack((np.cos(w), np.sin(w), np.ones((len(t), 1))))
    fit = np.linalg.lstsq(basis, v, rcond=None)[0]
    count = len(orders)
    return fit[:count] - 1j * fit[count:2 * count]


def time_mean(t, v, start=None, stop=None):
    """Time-weighted (trapezoidal) mean of v between start and stop."""
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, v)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


# the oscillation rule

class Oscillation:
    """A settled oscillation: frequency, amplitude and the edges of its last cycles."""

    def __init__(self, frequency, amplitude, edges, envelope):
        self.frequency = frequency
        self.amplitude = amplitude
        self.edges = edges
        self.envelope = envelope

    @property
    def window(self):
        """Start and end of the settled cycles."""
        return self.edges[-SETTLE_CYCLES - 1], self.edges[-1]


def settle_check(amplitude):
    """Mean of the last SETTLE_CYCLES envelope values, if it is large and settled."""
    if len(amplitude) < SETTLE_CYCLES:
        raise MeasureError(f"{len(amplitude)} cycles, {SETTLE_CYCLES} needed to judge settling")
    last = amplitude[-SETTLE_CYCLES:]
    final = float(last.mean())
    if final < MIN_AMPLITUDE:
        raise MeasureError(f"amplitude {final:.3f} V is under {MIN_AMPLITUDE} V")
    deviation = float(np.max(np.abs(last - final)) / final)
    if deviation > SETTLE_TOLERANCE:
        raise MeasureError(f"envelope not settled, {100 * deviation:.2f} % over the last "
                           f"{SETTLE_CYCLES} cycles")
    return final


def settled_oscillation(t, v):
    """The differential tank (or any oscillation) that passes the rule, else MeasureError."""
    edges, amplitude = envelope(t, v)
    final = settle_check(amplitude)
    return Oscillation(frequency(edges, SETTLE_CYCLES), final, edges, amplitude)


# script entry

def main(measure, argv=None):
    """Run measure(folder) and print its figures, or one line on stderr and exit 1."""
    argv = sys.argv if argv is None else argv
    try:
        figures = list(measure(run_folder(argv)))
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"{os.path.basename(argv[0])}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
