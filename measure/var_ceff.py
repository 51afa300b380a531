"""Swing-averaged varactor capacitance a side at both ends of vtune, from bench/block/var_ceff.sp."""
import os

import numpy as np

from waveform import MeasureError, about, harmonics, main, read_wrdata, time_mean

F_TANK = 2.44e9
CYCLES = 20
POINTS = ("0.2", "1.5")         # vtune
GATE_DRIFT_V = 0.005


def fundamental(t, v, f=F_TANK):
    """Sine and cosine amplitudes of v at f, least squares with a DC term."""
    phasor = harmonics(t, v, f, (1,))[0]
    return -phasor.imag, phasor.real


def capacitance(t, v, i, f=F_TANK):
    """Capacitance from the part of i in quadrature with the fundamental of v, in F."""
    vs, vc = fundamental(t, v, f)
    is_, ic = fundamental(t, i, f)
    square = vs * vs + vc * vc
    if square < 1e-6:
        raise MeasureError("no drive at the tank frequency")
    return (vs * ic - vc * is_) / (2 * np.pi * f * square)


def point(folder, name):
    label = f"var_ceff_{name}.txt"
    with about(label):
        t, columns = read_wrdata(os.path.join(folder, label),
                                 ["tankp", "tankn", "itankp", "itankn", "gatep", "gaten"])
        window = CYCLES / F_TANK
        if t[-1] - t[0] < 2 * window * (1 - 1e-6):
            raise MeasureError(f"{(t[-1] - t[0]) * 1e9:.2f} ns kept, {2 * window * 1e9:.2f} needed")
        start = t[-1] - window
        last = t >= start

        # The gate bias must have settled through R_v, or the figure depends on the run length.
        for gate in ("gatep", "gaten"):
            drift = (time_mean(t, columns[gate], start, t[-1])
                     - time_mean(t, columns[gate], start - window, start))
            if abs(drift) > GATE_DRIFT_V:
                raise MeasureError(f"{gate} moved {1000 * drift:.1f} mV over the last {CYCLES} cycles")

        return [capacitance(t[last], columns[f"tank{side}"][last], columns[f"itank{side}"][last])
                for side in ("p", "n")]


def figures(low, high):
    """Figures from the two sides' capacitance at vtune 0.2 V and 1.5 V, in F."""
    cmax, cmin = np.mean(low) * 1e15, np.mean(high) * 1e15
    sides = max(abs(low[0] - low[1]), abs(high[0] - high[1])) * 1e15
    return [("var_cmax_ff", cmax), ("var_cmin_ff", cmin), ("var_span_ff", cmax - cmin),
            ("var_side_diff_ff", sides)]


def measure(folder):
    return figures(*(point(folder, name) for name in POINTS))


if __name__ == "__main__":
    main(measure)
