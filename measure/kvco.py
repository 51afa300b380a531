"""Local Kvco over seven vtune points in bands 0 and 7."""
import os

import numpy as np

from waveform import MeasureError, about, main, read_wrdata, settled_oscillation

BANDS = (0, 7)
VTUNE_V = tuple(0.2 + 1.3 / 6 * point for point in range(7))


def run(folder, band, point):
    name = f"kvco_b{band}_v{point}.txt"
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["vtank"])
        return settled_oscillation(t, columns["vtank"]).frequency


def local_kvco(f, vtune=VTUNE_V):
    """Slope of each interval, rows of bands, in Hz/V."""
    return np.diff(f, axis=1) / np.diff(vtune)


def figures(f):
    """Figures from a [band, point] table of frequencies in Hz."""
    kvco = local_kvco(f) / 1e6
    least, greatest = float(kvco.min()), float(kvco.max())
    # A curve that is flat or falls anywhere has no spread. It is printed as -1 so that the
    # ratio row, which asks for at least 1, fails with the positivity row.
    ratio = greatest / least if least > 0 else -1.0
    rows = [("kvco_min_mhz_per_v", least), ("kvco_max_mhz_per_v", greatest),
            ("kvco_ratio", ratio)]
    for row, band in enumerate(BANDS):
        rows += [(f"kvco_b{band}_min_mhz_per_v", float(kvco[row].min())),
                 (f"kvco_b{band}_max_mhz_per_v", float(kvco[row].max()))]
    rows += [(f"f_b{band}_v{point}_ghz", f[row, point] / 1e9)
             for row, band in enumerate(BANDS) for point in range(len(VTUNE_V))]
    return rows


def measure(folder):
    f = np.array([[run(folder, band, point) for point in range(len(VTUNE_V))] for band in BANDS])
    return figures(f)


if __name__ == "__main__":
    main(measure)
