"""buffer_out: differential swing of vco_buffer into the divider clock, and the divider ratio."""
import os

import numpy as np

from waveform import MeasureError, about, cycles, divider_frequency, frequency, main, read_wrdata

F_DRIVE = 2.44e9
F_TOLERANCE = 0.01
CYCLES = 20
SETTLE_TOLERANCE = 0.02
DIVIDER_CYCLES = 8


def swing(t, vout):
    """Mean peak-to-peak of vout over its last CYCLES cycles, and its frequency."""
    edges, peaks, troughs = cycles(t, vout)
    f = frequency(edges, CYCLES)

    # outputs at another rate than the drive are not the buffer's, for example the divider's
    if abs(f / F_DRIVE - 1) > F_TOLERANCE:
        raise MeasureError(f"outputs at {f / 1e9:.4f} GHz, not at the {F_DRIVE / 1e9:.2f} GHz drive")
    if len(peaks) < 2 * CYCLES:
        raise MeasureError(f"{len(peaks)} output cycles, {2 * CYCLES} needed")

    # the input coupling must have settled, or the figure depends on the run length
    heights = peaks - troughs
    last, before = heights[-CYCLES:].mean(), heights[-2 * CYCLES:-CYCLES].mean()
    if abs(last / before - 1) > SETTLE_TOLERANCE:
        change = 100 * (last / before - 1)
        raise MeasureError(f"output swing moved {change:.1f} % over the last {CYCLES} cycles")
    return float(last), f


def measure(folder):
    name = "buffer_out.txt"
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["outp", "outn", "divp", "divn"])
        out_pp, f_out = swing(t, columns["outp"] - columns["outn"])
        f_div = divider_frequency(t, columns["divp"] - columns["divn"], DIVIDER_CYCLES)
    return [("out_mvpp", 1000 * out_pp), ("div_ratio", f_out / f_div)]


if __name__ == "__main__":
    main(measure)
