"""Device stress with vtune at 0 V and at vdd, in the band with the largest swing."""
import os

import stress
from waveform import about, main, read_wrdata, settled_oscillation

POINTS = {0: "0", 1: "vdd"}


def run(folder, point):
    name = f"stress_v{point}.txt"
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["vtank"] + stress.NODES,
                                 stress.OPTIONAL)
        # a tank that died would read as no stress at all
        tank = settled_oscillation(t, columns["vtank"])
        return tank, stress.peaks(t, columns)


def measure(folder):
    rows, peaks = [], []
    for point in POINTS:
        tank, block_peaks = run(folder, point)
        peaks.append(block_peaks)
        rows += [(f"f_v{point}_ghz", tank.frequency / 1e9), (f"amp_v{point}_vpk", tank.amplitude),
                 (f"stress_varactor_v{point}_v", block_peaks["varactor"])]
    return rows + stress.figures(stress.combine(peaks))


if __name__ == "__main__":
    main(measure)
