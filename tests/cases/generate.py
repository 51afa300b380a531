"""Writes synthetic wrdata run folders for the measurement tests (python3 generate.py FOLDER)."""
import os
import sys

import numpy as np

F0 = 2.44e9
AMPLITUDE = 1.6
VDD = 1.8
STEP = 2e-12
DURATION = 40e-9

# tune table, band 0 on top, columns at vtune 0.2, 0.85 and 1.5 V
TUNE_BASE_GHZ = np.array([2.640, 2.570, 2.500, 2.430, 2.365, 2.290, 2.220, 2.150])
TUNE_RISE_GHZ = np.array([0.0, 0.040, 0.100])
TUNE_F = np.add.outer(TUNE_BASE_GHZ, TUNE_RISE_GHZ) * 1e9
TUNE_F[6, 1] = (2.220 + 0.030) * 1e9
TUNE_AMPLITUDE = 1.6 - 0.05 * np.arange(8)
TUNE_SWING = np.full((8, 3), 0.6)
TUNE_SWING[7, 2] = 0.45
TUNE_DURATION = 12e-9
TUNE_STEP = 4e-12

# the bank spike in one tune run, the greatest bank stress of all 24
BANK_SPIKE_RUN = (4, 2)
BANK_SPIKE_V = 1.93


def time_base(duration=DURATION, step=STEP, seed=None):
    """Even steps, or uneven ones like an ngspice run when a seed is given."""
    if seed is None:
        return np.arange(round(duration / step) + 1) * step
    steps = np.random.default_rng(seed).uniform(0.4, 1.6, round(1.2 * duration / step)) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= duration]


def sine(t, f=F0, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * f * t + phase)


def decaying_ring(t, tau, f=F0, amplitude=AMPLITUDE):
    return sine(t, f, amplitude) * np.exp(-t / tau)


def narrowband_noise(t, seed=1, f=F0, q=10, rms=1.0):
    """White noise through a tank-like resonance, shaped in the frequency domain."""
    white = np.random.default_rng(seed).standard_normal(len(t))
    freq = np.fft.rfftfreq(len(t), t[1] - t[0])
    freq[0] = freq[1]
    response = 1 / (1 + 1j * q * (freq / f - f / freq))
    noise = np.fft.irfft(np.fft.rfft(white) * response, len(t))
    return noise * rms / noise.std()


def enable(t, edge, rise=100e-12, low=0.0, high=VDD):
    """Linear ramp whose half-swing point is at edge."""
    return low + (high - low) * np.clip((t - edge) / rise + 0.5, 0, 1)


def growing(t, edge, tau, f=F0, amplitude=AMPLITUDE):
    """Sine whose envelope rises as 1 - exp(-(t - edge) / tau) after edge."""
    envelope = amplitude * (1 - np.exp(-np.clip(t - edge, 0, None) / tau))
    return envelope * np.sin(2 * np.pi * f * t + 0.3)


def stress_nodes(t, tank, vdd=VDD):
    """Device nodes that follow the tank the way the macro's do, with vdd left to the caller."""
    quiet = np.zeros_like(t)
    return {
        "tankp": 0.9 + tank / 2, "tankn": 0.9 - tank / 2,
        "core_gatep": 0.55 - tank / 4, "core_gaten": 0.55 + tank / 4,
        "vbn": quiet + 0.8,
        "var_gatep": 1.15 + tank / 4, "var_gaten": 1.15 - tank / 4, "vtune": quiet + 0.85,
        "bank_a0": 0.9 + tank / 8, "bank_b0": 0.9 - tank / 8, "bank_bit0": quiet,
        "bank_a3": 0.02 * tank, "bank_b3": -0.02 * tank, "bank_bit3": quiet + vdd,
        "buf_gatep": 0.6 + tank / 8, "buf_gaten": 0.6 - tank / 8,
        "outp": 1.3 - tank / 10, "outn": 1.3 + tank / 10,
    }


def write_wrdata(path, t, vectors, scale="time"):
    """A header of vector names, then one row a time point, as wrdata writes with
    wr_singlescale and wr_vecnames."""
    names = list(vectors)
    data = np.column_stack([t] + [vectors[name] for name in names])
    header = "".join(f" {name:<15s}" for name in [scale] + names)
    np.savetxt(path, data, fmt="%.8e", delimiter="  ", header=header, comments="")


# run folders, one function a bench

def chain_case(folder, tank=None, divider=None, t=None):
    t = time_base() if t is None else t
    tank = sine(t) if tank is None else tank
    divider = sine(t, F0 / 2, 0.4, 1.1) if divider is None else divider
    write_wrdata(os.path.join(folder, "chain.txt"), t, {"vtank": tank, "vdiv": divider})


def tune_run(band, point, f=TUNE_F, amplitude=TUNE_AMPLITUDE, swing=TUNE_SWING):
    t = time_base(TUNE_DURATION, TUNE_STEP, seed=100 + 3 * band + point)
    tank = sine(t, f[band, point], amplitude[band], 0.1 * band)
    vectors = {"vtank": tank, "vout": sine(t, f[band, point], swing[band, point] / 2, 1.0) + 0.05}
    vectors.update(stress_nodes(t, tank))
    vectors["vdd"] = np.full_like(t, VDD)
    if (band, point) == BANK_SPIKE_RUN:
        spike = np.abs(t - 6e-9) < 20e-12
        vectors["bank_b3"] = np.where(spike, BANK_SPIKE_V, vectors["bank_b3"])
        vectors["bank_a3"] = np.where(spike, 0.0, vectors["bank_a3"])
    return t, vectors


def tune_case(folder, **options):
    for band in range(8):
        for point in range(3):
            t, vectors = tune_run(band, point, **options)
            write_wrdata(os.path.join(folder, f"tune_b{band}_v{point}.txt"), t, vectors)


def startup_signals(edge=5e-9, tau=20e-9, duration=300e-9, step=10e-12, modulation=0.0):
    """Start-up from an en edge. A 10 ps step keeps the long record small."""
    t = time_base(duration, step, seed=7)
    tank = growing(t, edge, tau) * (1 + modulation * np.sin(2 * np.pi * 10e6 * t))
    return t, tank, enable(t, edge)


def startup_case(folder, swap_enable=False, with_vdd=True, **options):
    t, tank, en = startup_signals(**options)
    vectors = {"vtank": tank, "en": VDD - en if swap_enable else en}
    vectors.update(stress_nodes(t, tank))
    if with_vdd:
        vectors["vdd"] = np.full_like(t, VDD)
    write_wrdata(os.path.join(folder, "startup.txt"), t, vectors)


def idd_record(current, tank_amplitude, seed):
    """A start-up surge, then a current that ramps across the last half, on an uneven base.

    A dense stretch at the start of the last half would pull an unweighted mean 5 % low.
    """
    t = np.concatenate((np.arange(2000) * 10e-12,
                        20e-9 + np.arange(2000) * 1e-12,
                        22e-9 + np.arange(1801) * 10e-12))
    shape = 1 + 2 * np.exp(-t / 2e-9) + 0.1 * (t - 30e-9) / 10e-9
    jitter = np.random.default_rng(seed).uniform(-0.3e-12, 0.3e-12, len(t))
    jitter[0] = jitter[-1] = 0
    t = t + jitter
    return t, {"idd": current * shape, "vtank": sine(t, amplitude=tank_amplitude)}


def idd_case(folder, low=3.7e-3, top=2.9e-3, off=0.4e-6, off_tank=0.0):
    for name, current, amplitude, seed in (("idd_low", low, AMPLITUDE, 1), ("idd_top", top, 1.2, 2),
                                           ("idd_off", off, off_tank, 3)):
        t, vectors = idd_record(current, amplitude, seed)
        write_wrdata(os.path.join(folder, f"{name}.txt"), t, vectors)


def pushing_case(folder, f_low=F0, f_high=F0 + 4.6e6, vdd_low=1.75, vdd_high=1.85):
    for name, f, vdd, seed in (("push_lo", f_low, vdd_low, 11), ("push_hi", f_high, vdd_high, 12)):
        t = time_base(seed=seed)
        # supply ripple at the tank rate averages out over whole cycles
        supply = vdd + 0.01 * np.sin(2 * np.pi * 2 * f * t)
        write_wrdata(os.path.join(folder, f"{name}.txt"), t,
                     {"vtank": sine(t, f, 1.58 if f == f_high else AMPLITUDE), "vdd": supply})


# kvco sweep, bands 0 and 7 at seven vtune points 1.3 / 6 V apart, local Kvco in MHz/V
KVCO_STEP_V = 1.3 / 6
KVCO_SLOPES = np.array([[40.0, 90.0, 130.0, 150.0, 110.0, 60.0],
                        [25.0, 55.0, 80.0, 85.0, 70.0, 45.0]])
KVCO_START_GHZ = np.array([2.62, 2.20])


def kvco_table(slopes=KVCO_SLOPES, start=KVCO_START_GHZ):
    """Frequencies in Hz, rows of bands 0 and 7, from the slopes of each interval."""
    rises = np.cumsum(slopes * 1e6 * KVCO_STEP_V, axis=1)
    return start[:, None] * 1e9 + np.column_stack((np.zeros(len(start)), rises))


def kvco_case(folder, f=None):
    f = kvco_table() if f is None else f
    for row, band in enumerate((0, 7)):
        for point in range(7):
            t = time_base(TUNE_DURATION, TUNE_STEP, seed=200 + 7 * row + point)
            vectors = {"vtank": sine(t, f[row, point], 1.7 - 0.1 * row),
                       "vtune": np.full_like(t, 0.2 + KVCO_STEP_V * point)}
            write_wrdata(os.path.join(folder, f"kvco_b{band}_v{point}.txt"), t, vectors)


# stress bench, band 0 with vtune at 0 V and at vdd
STRESS_VDD = 1.89
STRESS_VVAR = 1.13


def stress_run(vtune, amplitude=1.9, f=2.7e9, seed=300):
    """Macro-like nodes, with the varactor gates on vvar plus 0.75 of the swing a side."""
    t = time_base(TUNE_DURATION, TUNE_STEP, seed=seed)
    tank = sine(t, f, amplitude)
    vectors = {"vtank": tank}
    vectors.update(stress_nodes(t, tank, STRESS_VDD))
    vectors["var_gatep"] = STRESS_VVAR + 0.75 * tank / 2
    vectors["var_gaten"] = STRESS_VVAR - 0.75 * tank / 2
    vectors["vtune"] = np.full_like(t, vtune)
    vectors["vdd"] = np.full_like(t, STRESS_VDD)
    return t, vectors


def stress_ends_case(folder):
    for point, vtune in enumerate((0.0, STRESS_VDD)):
        t, vectors = stress_run(vtune, seed=300 + point)
        write_wrdata(os.path.join(folder, f"stress_v{point}.txt"), t, vectors)


CASES = {
    "chain": chain_case,
    "tune": tune_case,
    "startup": startup_case,
    "idd": idd_case,
    "pushing": pushing_case,
    "kvco": kvco_case,
    "stress_ends": stress_ends_case,
}


if __name__ == "__main__":
    for case, write in CASES.items():
        target = os.path.join(sys.argv[1], case)
        os.makedirs(target, exist_ok=True)
        write(target)
