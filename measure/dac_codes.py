"""vbn over vdd at each code of vco_bias_dac, and the least step between codes, from bench/block/dac_codes.sp."""
import os

import numpy as np

from waveform import MeasureError, about, main, read_wrdata, time_mean

CODES = range(8)
WINDOW = 20e-9          # the figure is the mean over the last window
DRIFT_V = 50e-6         # allowed change from the window before
MIN_VDD = 0.5


def file_name(code):
    return f"dac_codes_{code:03b}.txt"


def level(folder, code):
    """Settled vbn and vdd of one code's run, in V."""
    label = file_name(code)
    with about(label):
        t, columns = read_wrdata(os.path.join(folder, label), ["vbn", "vdd"])
        if t[-1] - t[0] < 2 * WINDOW * (1 - 1e-6):
            raise MeasureError(f"{(t[-1] - t[0]) * 1e9:.2f} ns kept, {2 * WINDOW * 1e9:.2f} needed")
        start = t[-1] - WINDOW
        vbn = time_mean(t, columns["vbn"], start, t[-1])
        vdd = time_mean(t, columns["vdd"], start, t[-1])

        # A run that is still moving would make the figure depend on its length.
        drift = vbn - time_mean(t, columns["vbn"], start - WINDOW, start)
        if abs(drift) > DRIFT_V:
            raise MeasureError(f"vbn moved {1e3 * drift:.3f} mV over the last {WINDOW * 1e9:.0f} ns")
        if vdd < MIN_VDD:
            raise MeasureError(f"vdd is {vdd:.3f} V")
        return vbn, vdd


def figures(levels):
    """Figures from the (vbn, vdd) pairs of codes 0 to 7."""
    vbn = np.array([pair[0] for pair in levels])
    ratio = vbn / np.array([pair[1] for pair in levels])
    steps = np.diff(vbn) * 1e3
    return [("vbn_ratio_code0", ratio[0]), ("vbn_ratio_code3", ratio[3]), ("vbn_ratio_code4", ratio[4]),
            ("vbn_ratio_code7", ratio[7]), ("vbn_step_min_mv", float(np.min(steps)))]


def measure(folder):
    return figures([level(folder, code) for code in CODES])


if __name__ == "__main__":
    main(measure)
