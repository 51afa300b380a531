"""Supply pushing from two settled runs about 0.1 V of supply apart."""
import os

from waveform import MeasureError, about, main, read_wrdata, settled_oscillation, time_mean

STEP_RANGE_V = (0.05, 0.2)


def run(folder, name):
    """Frequency and mean vdd over the settled cycles."""
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["vtank", "vdd"])
        tank = settled_oscillation(t, columns["vtank"])
        return tank.frequency, time_mean(t, columns["vdd"], *tank.window)


def measure(folder):
    f_low, vdd_low = run(folder, "push_lo.txt")
    f_high, vdd_high = run(folder, "push_hi.txt")
    step = vdd_high - vdd_low
    if step <= 0:
        raise MeasureError(f"supply step {step:.4f} V from push_lo to push_hi is not positive")
    if not STEP_RANGE_V[0] <= step <= STEP_RANGE_V[1]:
        raise MeasureError(f"supply step {step:.4f} V is outside {STEP_RANGE_V[0]} to "
                           f"{STEP_RANGE_V[1]} V")
    slope = (f_high - f_low) / step
    return [("f_lo_ghz", f_low / 1e9), ("f_hi_ghz", f_high / 1e9), ("supply_step_v", step),
            ("pushing_mhz_per_v", abs(slope) / 1e6), ("pushing_signed_mhz_per_v", slope / 1e6)]


if __name__ == "__main__":
    main(measure)
