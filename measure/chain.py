"""chain: VCO frequency over divider output frequency."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wave import MeasureError, frequency, main, read_wrdata, settled_oscillation

DIVIDER_CYCLES = 10
DIVIDER_MIN_SWING = 0.1


def measure(folder):
    t, (vtank, vdiv) = read_wrdata(os.path.join(folder, "chain.txt"))
    f_vco, amplitude = settled_oscillation(t, vtank)
    late = t > t[-1] / 2
    swing = (vdiv[late].max() - vdiv[late].min()) / 2
    if swing < DIVIDER_MIN_SWING:
        raise MeasureError(f"divider swing {swing:.3f} V under {DIVIDER_MIN_SWING} V")
    f_div = frequency(t, vdiv, DIVIDER_CYCLES)
    return [("f_vco_ghz", f_vco / 1e9), ("f_div_ghz", f_div / 1e9),
            ("div_ratio", f_vco / f_div), ("amp_vpk", amplitude)]


if __name__ == "__main__":
    main(measure, sys.argv)
