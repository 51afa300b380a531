"""The phase-noise equations of model/noise.py against figures worked by hand."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import isf, noise  # noqa: E402
from waveform import MeasureError  # noqa: E402

K_T = 1.380649e-23 * 300.0

# the architecture's tank at tt
F0 = 2.44e9
FM = 1e6
Q = 9.2
RP = 700.0
F = 3.0
AMPLITUDE = 1.6

# Leeson by hand:
#   signal power A^2 / (2 Rp) = 1.6^2 / 1400 = 1.8286 mW
#   2 F k T / P = 2 * 3 * 4.1419e-21 / 1.8286e-3 = 1.3590e-17 /Hz
#   (f0 / (2 Q fm))^2 = (2.44e9 / 18.4e6)^2 = 132.61^2 = 17585
#   L = 1.3590e-17 * 17585 = 2.3898e-13, or -126.22 dBc/Hz
LEESON_BY_HAND = -126.22


def test_leeson_by_hand():
    value = noise.leeson(F0, FM, Q, RP, AMPLITUDE, F, 300.0)
    assert noise.dbc(value) == pytest.approx(LEESON_BY_HAND, abs=0.02)


def ideal_tank_isf():
    """h(x) = -sin(x) / (C A) for the same tank, with C = Q / (w0 Rp)."""
    c = Q / (2 * math.pi * F0 * RP)
    return isf.Isf([0, 0, -1 / (c * AMPLITUDE), 0, 0, 0, 0])


# An ideal tank should agree with Leeson exactly, so 0.1 dB is held here rather than 3 dB,
# which also catches a lost factor of 2.
def test_white_isf_term_matches_leeson():
    x = 2 * math.pi * np.arange(noise.PHASES) / noise.PHASES
    s_diff = np.full(len(x), F * 4 * K_T / RP)
    term = noise.dbc(noise.white_isf(ideal_tank_isf()(x), s_diff, FM))
    assert term == pytest.approx(LEESON_BY_HAND, abs=0.1)


def test_white_isf_term_weights_the_cycle():
    """The same mean noise, all of it at the two peaks of h, converts twice as much."""
    x = 2 * math.pi * np.arange(16) / 16
    h = ideal_tank_isf()(x)
    peaks = np.zeros(16)
    peaks[[4, 12]] = 8
    ratio = noise.white_isf(h, peaks, FM) / noise.white_isf(h, np.ones(16), FM)
    assert ratio == pytest.approx(2, rel=1e-9)


# vvar at 6 nV/rtHz moving both halves with 100 MHz/V:
#   (1e8)^2 * (6e-9)^2 / (2 * (1e6)^2) = 1.8e-13, or -127.45 dBc/Hz
def test_low_frequency_vvar():
    assert noise.dbc(noise.low_frequency(100e6, 6e-9 ** 2, FM)) == pytest.approx(-127.45, abs=0.01)


# Two 10 kohm R_v, each on its own half with half of 100 MHz/V:
#   2 * (0.5e8)^2 * 4 k T 10k / (2 * (1e6)^2) = 4.14e-13, or -123.8 dBc/Hz
def test_low_frequency_rv():
    one = noise.low_frequency(50e6, 4 * K_T * 10e3, FM)
    assert noise.dbc(2 * one) == pytest.approx(-123.8, abs=0.05)


def test_flicker_symmetric_waveform_does_not_convert():
    x = 2 * math.pi * np.arange(16) / 16
    h = ideal_tank_isf()(x)
    symmetric = np.array([(1 + np.cos(x)) ** 2, (1 - np.cos(x)) ** 2]) * 1e-22
    asymmetric = np.array([(1 + np.sin(x)) ** 2]) * 1e-22
    assert noise.flicker_isf(h, symmetric, FM) < 1e-12 * noise.flicker_isf(h, asymmetric, FM)


def test_flicker_asymmetric_waveform():
    """(1 + sin x)^2 shapes the noise, so the weighted DC part of -sin(x) h0 is -h0 / 2 and
    L = (h0 / 2)^2 S0 / (2 (2 pi fm)^2), with two such sources adding."""
    x = 2 * math.pi * np.arange(16) / 16
    h = ideal_tank_isf()(x)
    h0 = -ideal_tank_isf().coefficients[2]
    s0 = 1e-22
    shaped = np.array([s0 * (1 + np.sin(x)) ** 2] * 2)
    expected = 2 * (h0 / 2) ** 2 * s0 / (2 * (2 * math.pi * FM) ** 2)
    assert noise.flicker_isf(h, shaped, FM) == pytest.approx(expected, rel=1e-9)


def test_zero_term_is_an_error():
    with pytest.raises(MeasureError):
        noise.dbc(0.0)


# ngspice noise files

NAMES = ["onoise_r.xvco.xvar.x23.x0.rbody", "onoise_r.xvco.xvar.x23.x0.rbody_thermal",
         "onoise_r.xvco.xvref.xrt1.rbody", "onoise_r.xvco.xvref.xrt1.rbody_thermal"]


def noise_file(path, rv=6e-9, vref=3e-9, total=None):
    total = math.hypot(rv, vref) if total is None else total
    header = ["frequency", "frequency", "inoise_spectrum"] + NAMES + ["onoise_spectrum"]
    rows = [[f, f, 1e-6, rv, rv, vref, vref, total] for f in (0.99e6, 1e6, 1.01e6)]
    text = " " + " ".join(header) + "\n"
    text += "".join(" " + " ".join(f"{value:.8e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return str(path)


def test_gate_noise_groups(tmp_path):
    densities = noise.gate_noise(noise_file(tmp_path / "noise_low_var.txt"), FM)
    assert noise._group(densities, "xvar") == pytest.approx(36e-18)
    assert noise._group(densities, "xvref") == pytest.approx(9e-18)
    assert noise._total(densities) == pytest.approx(45e-18)


def test_gate_noise_must_add_up(tmp_path):
    with pytest.raises(MeasureError, match="sum to"):
        noise.gate_noise(noise_file(tmp_path / "noise_low_var.txt", total=8e-9), FM)


def test_gate_noise_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise.gate_noise(str(tmp_path / "noise_low_var.txt"), FM)


def test_gate_noise_garbled(tmp_path):
    path = noise_file(tmp_path / "noise_low_var.txt")
    lines = open(path).read().splitlines()
    lines[2] = lines[2].replace("e-09", "e-0x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        noise.gate_noise(path, FM)


def test_gate_noise_wrong_frequency(tmp_path):
    with pytest.raises(MeasureError, match="outside"):
        noise.gate_noise(noise_file(tmp_path / "noise_low_var.txt"), 2.44e9)


def test_phase_noise_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise.phase_noise([(str(tmp_path / "noise_phase0"), 2)], F0, FM)


# core pair flicker, referred to a common shift of the pair's gates

PAIR = ["onoise.m.xcore.x0.msky130_fd_pr__nfet_01v8.1overf",
        "onoise.m.xcore.x2.msky130_fd_pr__nfet_01v8.1overf",
        "onoise.m.xcore.x1.msky130_fd_pr__pfet_01v8.1overf",
        "onoise.m.xcore.x0.msky130_fd_pr__nfet_01v8.id"]


def pair_file(path, gain=0.8, each=12e-9, other=5e-9):
    """Two nfet fingers of each nV at the output, a pfet finger and a thermal generator."""
    output = math.sqrt(2 * each ** 2 + other ** 2 + 4e-18)
    header = ["frequency", "frequency", "inoise_spectrum"] + PAIR + ["onoise_spectrum"]
    rows = [[f, f, output / gain, each, each, other, 2e-9, output] for f in (0.99e6, 1e6, 1.01e6)]
    text = " " + " ".join(header) + "\n"
    text += "".join(" " + " ".join(f"{value:.8e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return str(path)


# two fingers of 12 nV at the output over a gain of 0.8: 2 * (12e-9 / 0.8)^2 = 4.5e-16 V^2/Hz
def test_pair_flicker_is_referred_through_the_gain(tmp_path):
    density = noise.pair_flicker(pair_file(tmp_path / "cm_flicker_n.txt"), FM, ["X0", "X2"])
    assert density == pytest.approx(4.5e-16, rel=1e-6)


# nfet pair with 20 MHz/V on 15 nV/rtHz:
#   (2e7)^2 * 2.25e-16 / (2 * (1e6)^2) = 4.5e-14, or -133.47 dBc/Hz
def test_pair_flicker_term():
    assert noise.dbc(noise.low_frequency(20e6, 15e-9 ** 2, FM)) == pytest.approx(-133.47, abs=0.01)


def test_pair_flicker_needs_every_device(tmp_path):
    with pytest.raises(MeasureError, match="x5"):
        noise.pair_flicker(pair_file(tmp_path / "cm_flicker_n.txt"), FM, ["X0", "X5"])


def test_pair_flicker_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise.pair_flicker(str(tmp_path / "cm_flicker_p.txt"), FM, ["X1"])
