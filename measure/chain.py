"""chain: VCO frequency over divider output frequency."""
import os

from waveform import (MeasureError, about, frequency, main, read_wrdata, rising_crossings,
                      settled_oscillation)

DIVIDER_CYCLES = 10
DIVIDER_MIN_SWING = 0.1


def measure(folder):
    name = "chain.txt"
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["vtank", "vdiv"])
        tank = settled_oscillation(t, columns["vtank"])

        vdiv = columns["vdiv"]
        late = t > (t[0] + t[-1]) / 2
        swing = (vdiv[late].max() - vdiv[late].min()) / 2
        if swing < DIVIDER_MIN_SWING:
            raise MeasureError(f"divider swing {swing:.3f} V is under {DIVIDER_MIN_SWING} V")
        edges, _ = rising_crossings(t, vdiv)
        f_div = frequency(edges, DIVIDER_CYCLES)

        # a divider that stalls keeps its old edges, so its last edge must be recent
        if t[-1] - edges[-1] > 2 / f_div:
            raise MeasureError(f"divider stops toggling at {edges[-1] * 1e9:.2f} ns")
    return [("f_vco_ghz", tank.frequency / 1e9), ("f_div_ghz", f_div / 1e9),
            ("div_ratio", tank.frequency / f_div), ("amp_vpk", tank.amplitude)]


if __name__ == "__main__":
    main(measure)
