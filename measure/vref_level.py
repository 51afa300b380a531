"""vvar of vco_vref against its design line, its supply slope and current (bench/block/vref_level.sp)."""
import os

from waveform import MeasureError, about, main, read_wrdata, time_mean

# design line of vvar against vdd
DESIGN_VVAR = 1.218
DESIGN_VDD = 1.8
DESIGN_SLOPE = 0.475

STEP_AT = 150e-9
STEP_V = 0.05
STEP_RAMP = 1e-9
WINDOW = 20e-9
SETTLE_V = 0.5e-3


def settled(t, columns, stop, label, earliest):
    """Mean vvar, vdd and supply current over the window that ends at stop."""
    start = stop - WINDOW
    if start - WINDOW < earliest or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"{label}: the run does not cover {(start - WINDOW) * 1e9:.0f} to "
                           f"{stop * 1e9:.0f} ns")

    # The figure is only the divider's if the filter has finished charging.
    vvar = time_mean(t, columns["vvar"], start, stop)
    drift = vvar - time_mean(t, columns["vvar"], start - WINDOW, start)
    if abs(drift) > SETTLE_V:
        raise MeasureError(f"{label}: vvar moved {1000 * drift:.2f} mV over the "
                           f"{WINDOW * 1e9:.0f} ns before {stop * 1e9:.0f} ns")
    vdd = time_mean(t, columns["vdd"], start, stop)
    current = time_mean(t, columns["supply"], start, stop)
    return vvar, vdd, current


def measure(folder):
    label = "vref_level.txt"
    with about(label):
        t, columns = read_wrdata(os.path.join(folder, label), ["vvar", "vdd", "supply"])
        vvar, vdd, current = settled(t, columns, STEP_AT, "at vdd", t[0])
        vvar_high, vdd_high, _ = settled(t, columns, t[-1], "50 mV higher", STEP_AT + STEP_RAMP)

        if vdd <= 0:
            raise MeasureError(f"vdd {vdd:.4g} V is not positive")
        if current <= 0:
            raise MeasureError(f"supply current {current:.4g} A is not positive into the cell")
        step = vdd_high - vdd
        if abs(step - STEP_V) > 0.1 * STEP_V:
            raise MeasureError(f"supply step {1000 * step:.1f} mV, {1000 * STEP_V:.0f} mV expected")

    design = DESIGN_VVAR + DESIGN_SLOPE * (vdd - DESIGN_VDD)
    return [("vref_v", vvar), ("vref_error_pct", 100 * (vvar / design - 1)),
            ("vref_slope", (vvar_high - vvar) / step), ("vref_current_ua", current * 1e6)]


if __name__ == "__main__":
    main(measure)
