"""Start-up from the enable edge: t90, envelope deviation, final amplitude and device stress."""
import os

import numpy as np

import stress
from waveform import (SETTLE_CYCLES, MeasureError, about, envelope, falling_crossings, main,
                      read_wrdata, rising_crossings, settle_check)

EN_MIN_SWING = 0.5
REACHED = 0.9
SETTLED = 0.01
PROBE_DELAY = 100e-9
PROBE_CYCLES = 10


def enable_edge(t, en):
    """Time en rises through half its swing. It must rise once and never fall."""
    low, high = en.min(), en.max()
    if high - low < EN_MIN_SWING:
        raise MeasureError(f"en has no edge, it spans {high - low:.3f} V")
    middle = (low + high) / 2
    falls, _ = falling_crossings(t, en, middle)
    if len(falls):
        raise MeasureError(f"en falls at {falls[0] * 1e9:.2f} ns")
    rises, _ = rising_crossings(t, en, middle)
    if not len(rises):
        raise MeasureError("en does not rise")
    return rises[0]


def startup(t, vtank, en):
    """t90 and envelope deviation from the en edge, the final amplitude and f near 100 ns."""
    edge = enable_edge(t, en)
    edges, amplitude = envelope(t, vtank)
    final = settle_check(amplitude)
    middles = (edges[:-1] + edges[1:]) / 2
    after = edges[:-1] >= edge

    reached = np.nonzero(after & (amplitude >= REACHED * final))[0]
    if not len(reached):
        raise MeasureError("the envelope does not reach 90 % of its final amplitude after en")
    first = reached[0]
    if len(amplitude) - 1 - first < SETTLE_CYCLES:
        raise MeasureError(f"{len(amplitude) - 1 - first} cycles after t90, the final amplitude "
                           f"needs {SETTLE_CYCLES}")
    t90 = middles[first] - edge

    # Overshoot counts from t90 on, and every deviation once the envelope has come within 1 %,
    # so a clean approach from below reads near 1 % while overshoot and squegging show in full.
    error = amplitude / final - 1
    overshoot = float(max(error[first:].max(), 0.0))
    near = np.nonzero(after & (np.abs(error) <= SETTLED))[0]
    if not len(near):
        raise MeasureError("the envelope never comes within 1 % of its final amplitude")
    deviation = max(overshoot, float(np.abs(error[near[0]:]).max()))

    centre = int(np.argmin(np.abs(edges - (edge + PROBE_DELAY))))
    half = PROBE_CYCLES // 2
    if centre < half or centre + half >= len(edges):
        raise MeasureError(f"fewer than {PROBE_CYCLES} cycles around {PROBE_DELAY * 1e9:.0f} ns "
                           "after en")
    f_probe = PROBE_CYCLES / (edges[centre + half] - edges[centre - half])
    return t90, deviation, final, f_probe


def measure(folder):
    name = "startup.txt"
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["vtank", "en"] + stress.NODES,
                                 stress.OPTIONAL)
        t90, deviation, final, f_probe = startup(t, columns["vtank"], columns["en"])
        peaks = stress.peaks(t, columns)
    return [("t90_ns", t90 * 1e9), ("envelope_dev_pct", 100 * deviation), ("amp_vpk", final),
            ("f_100ns_ghz", f_probe / 1e9)] + stress.figures(peaks)


if __name__ == "__main__":
    main(measure)
