"""vvar over vdd and the supply current of vco_vref at the end of bench/block/vref_ratio.sp."""
import os

from waveform import MeasureError, about, main, read_wrdata, time_mean

WINDOW = 20e-9
SETTLE_V = 0.5e-3


def measure(folder):
    label = "vref_ratio.txt"
    with about(label):
        t, columns = read_wrdata(os.path.join(folder, label), ["vvar", "vdd", "supply"])
        if t[-1] - t[0] < 2 * WINDOW * (1 - 1e-6):
            raise MeasureError(f"{(t[-1] - t[0]) * 1e9:.1f} ns kept, {2 * WINDOW * 1e9:.0f} needed")
        start = t[-1] - WINDOW

        # The figure is only the divider's if the filter has finished charging.
        vvar = time_mean(t, columns["vvar"], start)
        drift = vvar - time_mean(t, columns["vvar"], start - WINDOW, start)
        if abs(drift) > SETTLE_V:
            raise MeasureError(f"vvar moved {1000 * drift:.2f} mV over the last {WINDOW * 1e9:.0f} ns")

        vdd = time_mean(t, columns["vdd"], start)
        if vdd <= 0:
            raise MeasureError(f"vdd {vdd:.4g} V is not positive")
        current = time_mean(t, columns["supply"], start)
        if current <= 0:
            raise MeasureError(f"supply current {current:.4g} A is not positive into the cell")
    return [("vref_ratio", vvar / vdd), ("vref_current_ua", current * 1e6)]


if __name__ == "__main__":
    main(measure)
