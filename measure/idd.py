"""Supply current in the lowest band, the top band and with en low."""
import os

import numpy as np

from waveform import MIN_AMPLITUDE, MeasureError, about, main, read_wrdata, settled_oscillation, time_mean


def supply_current(folder, name, running):
    """Time-weighted mean of idd over the second half of the record."""
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["idd", "vtank"])
        start = (t[0] + t[-1]) / 2
        if running:
            settled_oscillation(t, columns["vtank"])
        else:
            # with en low the tank must be quiet, else the bench never disabled it
            late = np.abs(columns["vtank"][t >= start]).max()
            if late >= MIN_AMPLITUDE:
                raise MeasureError(f"tank still swings {late:.3f} V with en low")
        current = time_mean(t, columns["idd"], start)
        if current <= 0:
            raise MeasureError(f"supply current {current:.4g} A is not positive into the macro")
    return current


def measure(folder):
    return [("idd_low_band_ma", supply_current(folder, "idd_low.txt", True) * 1e3),
            ("idd_top_band_ma", supply_current(folder, "idd_top.txt", True) * 1e3),
            ("idd_off_ua", supply_current(folder, "idd_off.txt", False) * 1e6)]


if __name__ == "__main__":
    main(measure)
