"""buffer_out: differential swing of vco_buffer into the divider clock, and the divider ratio."""
import os

import numpy as np

from waveform import MeasureError, about, cycles, frequency, main, read_wrdata, rising_crossings

F_DRIVE = 2.44e9
F_TOLERANCE = 0.01
CYCLES = 20
SETTLE_TOLERANCE = 0.02
DIVIDER_CYCLES = 8
DIVIDER_MIN_SWING = 0.1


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


def divider(t, vdiv):
    """Divider output frequency over its last cycles, if it still toggles at the end."""
    late = t > (t[0] + t[-1]) / 2
    half = (vdiv[late].max() - vdiv[late].min()) / 2
    if half < DIVIDER_MIN_SWING:
        raise MeasureError(f"divider swing {half:.3f} V is under {DIVIDER_MIN_SWING} V")
    edges, _ = rising_crossings(t, vdiv)
    f = frequency(edges, DIVIDER_CYCLES)

    # a stalled divider keeps its old edges, so the last one must be recent
    if t[-1] - edges[-1] > 2 / f:
        raise MeasureError(f"divider stops toggling at {edges[-1] * 1e9:.2f} ns")
    return f


def measure(folder):
    name = "buffer_out.txt"
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["outp", "outn", "divp", "divn"])
        out_pp, f_out = swing(t, columns["outp"] - columns["outn"])
        f_div = divider(t, columns["divp"] - columns["divn"])
    return [("out_mvpp", 1000 * out_pp), ("div_ratio", f_out / f_div)]


if __name__ == "__main__":
    main(measure)
