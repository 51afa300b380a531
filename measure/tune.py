"""Band coverage, overlap, tuning step, output swing and device stress over every band and vtune point."""
import os

import numpy as np

import stress
from waveform import SETTLE_CYCLES, MeasureError, about, main, read_wrdata, settled_oscillation

BANDS = 8
VTUNE_V = (0.2, 0.85, 1.5)
MID = 1


def output_swing(t, vout, edges):
    """Mean peak-to-peak of vout over the tank cycles between edges."""
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        window = vout[(t >= start) & (t <= stop)]
        if len(window) < 2:
            raise MeasureError("vout has fewer than two samples in a tank cycle")
        swings.append(window.max() - window.min())
    return float(np.mean(swings))


def run(folder, band, point):
    """Frequency, tank amplitude, output swing and block stress of one run."""
    name = f"tune_b{band}_v{point}.txt"
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["vtank", "vout"] + stress.NODES,
                                 stress.OPTIONAL)
        tank = settled_oscillation(t, columns["vtank"])
        swing = output_swing(t, columns["vout"], tank.edges[-SETTLE_CYCLES - 1:])
        peaks = stress.peaks(t, columns)
    return tank.frequency, tank.amplitude, swing, peaks


# worst cases over the [band, point] tables

def overlap_min(f):
    """Least overlap of adjacent bands. Band B + 1 sits below band B, and a gap is negative."""
    low, high = f.min(axis=1), f.max(axis=1)
    return float(np.min(high[1:] - low[:-1]))


def tune_step_min(f):
    """Least rise of f over either half of the vtune range, negative when f falls."""
    return float(np.min(np.diff(f, axis=1)))


def figures(f, amplitude, swing, peaks):
    """Figures from tables indexed [band, point], f in Hz, amplitude and swing in V."""
    rows = [
        ("f_low_ghz", f.min() / 1e9),
        ("f_high_ghz", f.max() / 1e9),
        ("overlap_min_mhz", overlap_min(f) / 1e6),
        ("out_min_mvpp", swing.min() * 1e3),
        ("tune_step_min_mhz", tune_step_min(f) / 1e6),
    ]
    rows += [(f"amp_b{band}_vpk", amplitude[band, MID]) for band in range(BANDS)]
    rows += [(f"f_b{band}_v{point}_ghz", f[band, point] / 1e9)
             for band in range(BANDS) for point in range(len(VTUNE_V))]
    return rows + stress.figures(stress.combine(peaks))


def measure(folder):
    shape = (BANDS, len(VTUNE_V))
    f, amplitude, swing = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    peaks = []
    for band in range(BANDS):
        for point in range(len(VTUNE_V)):
            f[band, point], amplitude[band, point], swing[band, point], block_peaks = \
                run(folder, band, point)
            peaks.append(block_peaks)
    return figures(f, amplitude, swing, peaks)


if __name__ == "__main__":
    main(measure)
