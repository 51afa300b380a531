"""Synthetic var_ceff run folders: sine drive, a known capacitance and loss, settled gates."""
import os

import numpy as np

from cases.generate import write_wrdata

F0 = 2.44e9
STEP = 5e-12
DURATION = 17e-9
AMPLITUDE = 0.8
CAP_LOW = 290e-15           # a side at vtune 0.2 V
CAP_HIGH = 155e-15          # a side at vtune 1.5 V
LOSS_S = 1e-3               # in-phase conductance, which must not count


def columns(cap, drift=0.0, phase=0.4):
    t = 133e-9 + np.arange(round(DURATION / STEP) + 1) * STEP
    w = 2 * np.pi * F0
    data = {"time": t}
    for side, offset in (("p", 0.0), ("n", np.pi)):
        angle = w * t + phase + offset
        swing = AMPLITUDE * np.sin(angle)
        data[f"tank{side}"] = 0.85 + swing
        # the third harmonic stands for the varactor's nonlinearity and is not in the figure
        data[f"itank{side}"] = (cap * w * AMPLITUDE * np.cos(angle) + LOSS_S * swing
                                + 0.3e-3 * np.sin(3 * angle))
        data[f"gate{side}"] = 1.2366 + 0.6 * np.sin(angle) + drift * (t - t[0]) / DURATION
    return data


def write(path, data):
    vectors = dict(data)
    write_wrdata(path, vectors.pop("time"), vectors)


def case(folder, low=CAP_LOW, high=CAP_HIGH, drift=0.0):
    os.makedirs(folder, exist_ok=True)
    write(os.path.join(folder, "var_ceff_0.2.txt"), columns(low, drift))
    write(os.path.join(folder, "var_ceff_1.5.txt"), columns(high, drift))
