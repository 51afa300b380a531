"""Frequency, tank amplitude and supply current of the model bench's oscillator runs."""
import os

import numpy as np

# model.blocks puts measure/ on the path
from model.blocks import about, read_wrdata
from waveform import settled_oscillation, time_mean


def read_oscillation(path):
    """Frequency, differential peak and mean supply current over the settled cycles."""
    with about(os.path.basename(path)):
        t, columns = read_wrdata(path, ["vtank", "idd"])
        tank = settled_oscillation(t, columns["vtank"])
        idd = time_mean(t, columns["idd"], *tank.window)
    return tank.frequency, tank.amplitude, idd


def read_oscillations(folder, bands, points):
    """Tables [band, point] of f (Hz), amplitude (V) and idd (A) from tune_bB_vP.txt."""
    shape = (bands, points)
    f, amplitude, idd = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    for band in range(bands):
        for point in range(points):
            path = os.path.join(folder, f"tune_b{band}_v{point}.txt")
            f[band, point], amplitude[band, point], idd[band, point] = read_oscillation(path)
    return f, amplitude, idd
