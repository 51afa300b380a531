"""model/tank.py on ideal tanks whose frequency and amplitude are known."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.tank import NFET, PFET, Block, Core, Linear, Model, ModelError, Varactor  # noqa: E402

F_DRIVE = 2.44e9
L = 5e-9
C_FIXED = 600e-15
G_TANK = 1.4e-3
AMPLITUDES = np.array([1.2, 1.5, 1.8, 2.1])
VTUNE = np.linspace(0.2, 1.5, 5)
FREQUENCIES = np.linspace(1.5e9, 10.5e9, 181)
W_DRIVE = 2 * math.pi * F_DRIVE


def core_admittance(g0=-4.0e-3, slope=1.5e-3, capacitance=0.0):
    """A core whose negative G shrinks linearly with amplitude."""
    return g0 + slope * AMPLITUDES + 1j * W_DRIVE * capacitance


def ideal_model(var_c=lambda vtune: 0.0 * vtune, unit_on=0.0, unit_off=0.0, cores=None):
    w = 2 * math.pi * FREQUENCIES
    zero = np.zeros(len(AMPLITUDES), complex)
    var = np.array([[1j * W_DRIVE * var_c(vtune)] * len(AMPLITUDES) for vtune in VTUNE])
    if cores is None:
        cores = {(3, 0.0, 0.0): Block(AMPLITUDES, core_admittance(), F_DRIVE)}
    return Model(inductor=Linear(FREQUENCIES, 1 / (1j * w * L)),
                 fixed=Linear(FREQUENCIES, G_TANK + 1j * w * C_FIXED),
                 cores=cores,
                 varactor=Varactor(VTUNE, AMPLITUDES, var, F_DRIVE),
                 bank_on=Block(AMPLITUDES, zero + 1j * W_DRIVE * unit_on, F_DRIVE),
                 bank_off=Block(AMPLITUDES, zero + 1j * W_DRIVE * unit_off, F_DRIVE),
                 buffer=Block(AMPLITUDES, zero, F_DRIVE),
                 codes=[3] * 8, amplitude_range=(AMPLITUDES[0], AMPLITUDES[-1]))


def resonance(c):
    return 1 / (2 * math.pi * math.sqrt(L * c))


def test_lc_frequency_and_balance_amplitude():
    f, amplitude = ideal_model().solve(band=0, vtune=0.85)
    assert f == pytest.approx(resonance(C_FIXED), rel=1e-6)
    # -4 mS + 1.5 mS/V A + 1.4 mS = 0
    assert amplitude == pytest.approx((4.0e-3 - G_TANK) / 1.5e-3, rel=1e-6)


def test_inductor_fit_recovers_l():
    model = ideal_model()
    assert model.inductance == pytest.approx(L, rel=1e-6)
    assert abs(model.series_r) < 1e-3


def test_bank_weighting():
    model = ideal_model(unit_on=50e-15, unit_off=10e-15)
    for band in (0, 3, 7):
        c = C_FIXED + band * 50e-15 + (7 - band) * 10e-15
        assert model.frequency(band, 0.85) == pytest.approx(resonance(c), rel=1e-6)
    assert model.frequency(7, 0.85) < model.frequency(0, 0.85)


def test_kvco_has_the_sign_and_size_of_the_varactor_slope():
    slope = 40e-15                      # F/V, falling with vtune
    model = ideal_model(var_c=lambda vtune: 150e-15 - slope * vtune)
    c = C_FIXED + 150e-15 - slope * 0.85
    expected = resonance(c) / 2 * slope / c
    assert model.kvco(0, 0.85) == pytest.approx(expected, rel=1e-3)


def test_k_bias_from_the_offset_runs():
    model = ideal_model(cores=offset_cores())
    expected = resonance(C_FIXED) / 2 * 1e-12 / C_FIXED
    assert model.k_bias(0, 0.85) == pytest.approx(expected, rel=2e-3)


def offset_cores(nfet=1e-12, pfet=0.0):
    """Cores whose capacitance falls by nfet (F/V) for a shift on vbn and by pfet for one on
    the pfet gates."""
    cores = {}
    for shift in (-0.02, 0.0, 0.02):
        cores[(3, shift, 0.0)] = Block(AMPLITUDES, core_admittance(capacitance=-shift * nfet),
                                       F_DRIVE)
        cores[(3, 0.0, shift)] = Block(AMPLITUDES, core_admittance(capacitance=-shift * pfet),
                                       F_DRIVE)
    return cores


def test_each_pair_takes_its_own_shift_runs():
    model = ideal_model(cores=offset_cores(nfet=1e-12, pfet=-3e-12))
    for pair, slope in ((NFET, 1e-12), (PFET, -3e-12)):
        step = 0.02 * slope
        expected = (resonance(C_FIXED - step) - resonance(C_FIXED + step)) / 0.04
        assert model.gate_slope(0, 0.85, pair) == pytest.approx(expected, rel=1e-6)


def test_missing_shift_is_an_error():
    with pytest.raises(ModelError, match="code 3 with gate shifts 0.0, 0.05"):
        ideal_model(cores=offset_cores()).frequency(0, 0.85, (0.0, 0.05))


def test_at_code_moves_every_band_and_leaves_the_model():
    cores = {(3, 0.0, 0.0): Block(AMPLITUDES, core_admittance(), F_DRIVE),
             (5, 0.0, 0.0): Block(AMPLITUDES, core_admittance(g0=-4.4e-3), F_DRIVE)}
    model = ideal_model(cores=cores)
    other = model.at_code(5)
    assert other.codes == [5] * 8
    assert model.codes == [3] * 8
    # -4.4 mS + 1.5 mS/V A + 1.4 mS = 0
    assert other.solve(6, 0.85)[1] == pytest.approx((4.4e-3 - G_TANK) / 1.5e-3, rel=1e-6)
    assert model.solve(6, 0.85)[1] == pytest.approx((4.0e-3 - G_TANK) / 1.5e-3, rel=1e-6)


def test_operating_point_picks_the_band_nearest_mid_range():
    model = ideal_model(var_c=lambda vtune: 150e-15 - 40e-15 * vtune, unit_on=50e-15,
                        unit_off=10e-15, cores=offset_cores())
    target = model.frequency(4, 0.8)
    point = model.operating_point(target)
    assert point["band"] == 4
    assert point["vtune"] == pytest.approx(0.8, abs=1e-4)
    assert point["g_tank_s"] == pytest.approx(G_TANK, rel=1e-6)
    c = C_FIXED + 150e-15 - 40e-15 * 0.8 + 4 * 50e-15 + 3 * 10e-15
    assert point["c_diff_f"] == pytest.approx(c, rel=1e-4)
    assert point["q_tank"] == pytest.approx(2 * math.pi * target * c / G_TANK, rel=1e-4)
    assert point["k_bias_hz_per_v"] > 0
    assert point["k_pgate_hz_per_v"] == pytest.approx(0, abs=1e-3)


def test_k_bias_needs_the_offset_runs():
    with pytest.raises(ModelError, match="nfet"):
        ideal_model().k_bias(0, 0.85)


def test_k_pgate_needs_the_pfet_runs():
    cores = {(3, shift, 0.0): Block(AMPLITUDES, core_admittance(), F_DRIVE)
             for shift in (-0.02, 0.0, 0.02)}
    with pytest.raises(ModelError, match="pfet"):
        ideal_model(cores=cores).gate_slope(0, 0.85, PFET)


def test_core_that_never_balances_fails():
    cores = {(3, 0.0, 0.0): Block(AMPLITUDES, core_admittance(g0=-1.0e-3), F_DRIVE)}
    with pytest.raises(ModelError):
        ideal_model(cores=cores).solve(0, 0.85)


def test_unreachable_frequency_fails():
    with pytest.raises(ModelError):
        ideal_model().operating_point(1.0e9 + resonance(C_FIXED))


def harmonic_core(i3, m1, m3):
    count = len(AMPLITUDES)
    return {(3, 0.0, 0.0): Core(AMPLITUDES, core_admittance(), F_DRIVE, i3=np.full(count, i3),
                                m1=np.tile(m1, (count, 1)), m3=np.tile(m3, (count, 1)))}


def test_third_harmonic_balances_at_three_f():
    m3 = np.array([0.2e-3 + 0.5e-3j, -0.4e-3 + 0.1e-3j])
    model = ideal_model(cores=harmonic_core(1e-3 + 0.3e-3j, [0, 0], m3))
    f = 2.5e9
    v3 = model.third_harmonic(f, 0, 0.85, 1.6)
    residual = (model.tank(3 * f, 0, 0.85, 1.6) * v3 + 1e-3 + 0.3e-3j
                + m3[0] * v3.real + m3[1] * v3.imag)
    assert abs(residual) < 1e-12
    # with no cross term the fundamental is the plain LC one
    assert model.frequency(0, 0.85) == pytest.approx(resonance(C_FIXED), rel=1e-6)


def test_third_harmonic_cross_term_moves_the_frequency():
    """A cross term k y on the fundamental current acts as a capacitance k y / (w A)."""
    current, k = 2e-3, 20e-3j
    model = ideal_model(cores=harmonic_core(current, [0, k], [0, 0]))
    f, amplitude = model.solve(0, 0.85)
    w = 2 * math.pi * f
    y3 = G_TANK + 1j * (3 * w * C_FIXED - 1 / (3 * w * L))
    y = (-current / y3).imag
    c = C_FIXED + (k * y).imag / (w * amplitude)
    assert f == pytest.approx(resonance(c), rel=1e-6)
    assert abs(f / resonance(C_FIXED) - 1) > 1e-3


def test_peak_of_a_pure_sine_is_its_amplitude():
    model = ideal_model()
    assert model.peak(2.5e9, 0, 0.85, 1.6) == pytest.approx(1.6, rel=1e-9)


def test_flattened_wave_has_a_lower_peak():
    model = ideal_model(cores=harmonic_core(1e-3, [0, 0], [0, 0]))
    f = 2.5e9
    v3 = model.third_harmonic(f, 0, 0.85, 1.6)
    # above resonance the tank is capacitive, so V3 = -I3 / (j B) leads by 90 degrees
    assert v3.imag > 0
    peak = model.peak(f, 0, 0.85, 1.6)
    assert 1.6 - abs(v3) <= peak <= 1.6 + abs(v3)
