"""Tank model: oscillation frequency and amplitude from the blocks' differential admittance."""
import copy

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq, least_squares

BANDS = 8
UNITS = 7
VTUNE_POINTS = (0.2, 0.85, 1.5)
VTUNE_RANGE = (0.2, 1.5)
DV_KVCO = 0.02
# DC shift of the (nfet, pfet) gates of the core, none
NOMINAL = (0.0, 0.0)
NFET, PFET = 0, 1


class ModelError(Exception):
    pass


class Block:
    """G(A) and C(A) of a block from its Y_d at amplitudes A, driven at f_drive."""

    harmonic = False

    def __init__(self, amplitudes, admittance, f_drive):
        w = 2 * np.pi * f_drive
        admittance = np.asarray(admittance)
        self.conductance = CubicSpline(amplitudes, admittance.real)
        self.capacitance = CubicSpline(amplitudes, admittance.imag / w)

    def __call__(self, f, amplitude):
        return self.conductance(amplitude) + 2j * np.pi * f * self.capacitance(amplitude)


class Core(Block):
    """The core's G(A) and C(A), and its third-harmonic tables against A when there are any.

    i3 is the third-harmonic current with a plain sine, and m1 and m3 map a third-harmonic
    voltage x + j y onto the change of the fundamental and third-harmonic current, m[0] x + m[1] y.
    """

    def __init__(self, amplitudes, admittance, f_drive, i3=None, m1=None, m3=None):
        super().__init__(amplitudes, admittance, f_drive)
        self.harmonic = i3 is not None
        if self.harmonic:
            self.i3 = complex_spline(amplitudes, i3)
            self.m1 = complex_spline(amplitudes, m1)
            self.m3 = complex_spline(amplitudes, m3)


def complex_spline(x, y):
    real, imag = CubicSpline(x, np.real(y)), CubicSpline(x, np.imag(y))
    return lambda value: real(value) + 1j * imag(value)


class Varactor:
    """G(vtune, A) and C(vtune, A) of the varactor pair."""

    def __init__(self, vtune, amplitudes, admittance, f_drive):
        w = 2 * np.pi * f_drive
        admittance = np.asarray(admittance)
        order = min(3, len(amplitudes) - 1)
        self.conductance = RectBivariateSpline(vtune, amplitudes, admittance.real, ky=order)
        self.capacitance = RectBivariateSpline(vtune, amplitudes, admittance.imag / w, ky=order)

    def __call__(self, f, vtune, amplitude):
        g = self.conductance(vtune, amplitude)[0, 0]
        c = self.capacitance(vtune, amplitude)[0, 0]
        return g + 2j * np.pi * f * c


class Linear:
    """A linear block's Y_d(f) from its .ac run."""

    def __init__(self, f, admittance):
        self.f = np.asarray(f)
        self.values = np.asarray(admittance)
        self.real = CubicSpline(f, np.real(admittance))
        self.imag = CubicSpline(f, np.imag(admittance))
        self.span = (f[0], f[-1])

    def __call__(self, f):
        return self.real(f) + 1j * self.imag(f)


def inductor_fit(f, admittance):
    """L, series R and own capacitance C of Y_L = 1 / (R + j w L) + j w C."""
    w = 2 * np.pi * np.asarray(f)

    def residual(x):
        r, l, c = x[0], x[1] * 1e-9, x[2] * 1e-15
        error = (1 / (r + 1j * w * l) + 1j * w * c - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    r, l, c = least_squares(residual, (5.0, 5.0, 10.0)).x
    return l * 1e-9, r, c * 1e-15


class Model:
    """The tank at one corner: blocks, bank weighting and the bias code of each band.

    Every block is a differential admittance Y_d = G + j w C at the fundamental amplitude A.
    The tank oscillates where the total is zero. Im Y_d = 0 gives f = 1 / (2 pi sqrt(L C)), with
    the inductor's own loss and capacitance in Y_L, and Re Y_d = 0 is the describing-function
    balance of the core's negative G(A) against the tank loss. We balance the third harmonic as
    well, which the core drives into the tank capacitance and which changes the core's own
    fundamental current. Without it the model came out up to 0.78 % above the extracted core and
    varactor (model bench at ff_hot).
    """

    def __init__(self, inductor, fixed, cores, varactor, bank_on, bank_off, buffer, codes,
                 amplitude_range):
        self.inductor = inductor
        self.fixed = fixed
        self.cores = cores              # {(code, vbn shift, pfet gate shift): Core}
        self.varactor = varactor
        self.bank_on = bank_on          # one unit
        self.bank_off = bank_off
        self.buffer = buffer
        self.codes = list(codes)
        self.amplitude_range = amplitude_range
        self.inductance, self.series_r, self.inductor_c = inductor_fit(inductor.f, inductor.values)

    @classmethod
    def from_blocks(cls, blocks, plan, f_drive):
        cores = {}
        for k, code in enumerate(plan.core_codes):
            third = {name: blocks[f"core_{name}"][k] for name in ("i3", "m1", "m3")}
            for m, offset in enumerate(plan.offsets):
                cores[(code, offset, 0.0)] = Core(plan.core_amplitudes, blocks["core"][k, m],
                                                  f_drive, **third)
            for m, pgate in enumerate(plan.pgates):
                cores[(code, 0.0, pgate)] = Core(plan.core_amplitudes,
                                                 blocks["core_pgate"][k, m], f_drive, **third)
        amplitudes = [plan.core_amplitudes, plan.var_amplitudes, plan.tank_amplitudes]
        span = (max(a[0] for a in amplitudes), min(a[-1] for a in amplitudes))
        return cls(inductor=Linear(blocks["ac_f"], blocks["inductor"]),
                   fixed=Linear(blocks["ac_f"], blocks["fixed"]),
                   cores=cores,
                   varactor=Varactor(plan.vtune, plan.var_amplitudes, blocks["varactor"], f_drive),
                   bank_on=Block(plan.tank_amplitudes, blocks["bank_on"], f_drive),
                   bank_off=Block(plan.tank_amplitudes, blocks["bank_off"], f_drive),
                   buffer=Block(plan.tank_amplitudes, blocks["buffer"], f_drive),
                   codes=plan.codes, amplitude_range=span)

    # admittance

    def bank(self, f, band, amplitude):
        """C_bank(band) = n_on C_on + (7 - n_on) C_off, with n_on = band units switched in."""
        return band * self.bank_on(f, amplitude) + (UNITS - band) * self.bank_off(f, amplitude)

    def tank(self, f, band, vtune, amplitude):
        """Y_d of everything but the core."""
        return (self.inductor(f) + self.fixed(f) + self.varactor(f, vtune, amplitude)
                + self.bank(f, band, amplitude) + self.buffer(f, amplitude))

    def core(self, band, gates=NOMINAL):
        key = (self.codes[band],) + tuple(gates)
        if key not in self.cores:
            raise ModelError(f"band {band}: no core runs at code {key[0]} with gate shifts "
                             f"{key[1]}, {key[2]} V")
        return self.cores[key]

    def at_code(self, code):
        """The same tank with every band at one bias code."""
        model = copy.copy(self)
        model.codes = [code] * BANDS
        return model

    def third_harmonic(self, f, band, vtune, amplitude, gates=NOMINAL):
        """Third-harmonic tank voltage x + j y, fundamental real, from the balance at 3 f:
        Y_tank(3 f) V3 + I3(A) + m3(A) (x, y) = 0."""
        core = self.core(band, gates)
        if not core.harmonic:
            return 0j
        # m3 holds the core's whole response to V3, so only the rest of the tank is added
        y = self.tank(3 * f, band, vtune, amplitude)
        m3 = core.m3(amplitude)
        matrix = np.array([[y.real + m3[0].real, -y.imag + m3[1].real],
                           [y.imag + m3[0].imag, y.real + m3[1].imag]])
        i3 = core.i3(amplitude)
        x, y = np.linalg.solve(matrix, [-i3.real, -i3.imag])
        return x + 1j * y

    def current(self, f, band, vtune, amplitude, gates=NOMINAL):
        """Fundamental current into the whole tank, I1 = Y_d A + m1 (x, y)."""
        core = self.core(band, gates)
        i1 = (self.tank(f, band, vtune, amplitude) + core(f, amplitude)) * amplitude
        v3 = self.third_harmonic(f, band, vtune, amplitude, gates)
        if v3:
            m1 = core.m1(amplitude)
            i1 += m1[0] * v3.real + m1[1] * v3.imag
        return i1

    def admittance(self, f, band, vtune, amplitude, gates=NOMINAL):
        return self.current(f, band, vtune, amplitude, gates) / amplitude

    def peak(self, f, band, vtune, amplitude, gates=NOMINAL):
        """Half the peak-to-peak differential voltage, as the oscillator benches measure it."""
        v3 = self.third_harmonic(f, band, vtune, amplitude, gates)
        phase = np.linspace(0, 2 * np.pi, 721)
        wave = amplitude * np.cos(phase) + np.real(v3 * np.exp(3j * phase))
        return (wave.max() - wave.min()) / 2

    # oscillation

    def frequency_at(self, band, vtune, amplitude, gates=NOMINAL):
        """f where Im Y_d = 0 at a given amplitude."""
        def susceptance(f):
            return self.admittance(f, band, vtune, amplitude, gates).imag
        low, high = self.inductor.span
        if self.core(band, gates).harmonic:
            high /= 3
        if susceptance(low) * susceptance(high) > 0:
            raise ModelError(f"band {band}, vtune {vtune:.3f} V: no resonance between "
                             f"{low / 1e9:.2f} and {high / 1e9:.2f} GHz")
        return brentq(susceptance, low, high, xtol=1.0, rtol=1e-12)

    def solve(self, band, vtune, gates=NOMINAL):
        """Frequency and fundamental amplitude where Y_d = 0."""
        def conductance(amplitude):
            f = self.frequency_at(band, vtune, amplitude, gates)
            return self.admittance(f, band, vtune, amplitude, gates).real
        low, high = self.amplitude_range
        if conductance(low) * conductance(high) > 0:
            raise ModelError(f"band {band}, vtune {vtune:.3f} V: the core's G does not balance "
                             f"the tank loss between {low} and {high} V")
        amplitude = brentq(conductance, low, high, xtol=1e-6)
        return self.frequency_at(band, vtune, amplitude, gates), amplitude

    def frequency(self, band, vtune, gates=NOMINAL):
        return self.solve(band, vtune, gates)[0]

    # operating point and its slopes

    def kvco(self, band, vtune):
        low = max(VTUNE_RANGE[0], vtune - DV_KVCO)
        high = min(VTUNE_RANGE[1], vtune + DV_KVCO)
        return (self.frequency(band, high) - self.frequency(band, low)) / (high - low)

    def gate_slope(self, band, vtune, pair):
        """df / dV for a common DC shift on the gates of one pair (NFET through vbn, PFET in
        series with its cross-coupled gates), from the core runs with that shift."""
        def gates(volts):
            return (volts, 0.0) if pair == NFET else (0.0, volts)
        shifts = sorted(key[1 + pair] for key in self.cores
                        if key[0] == self.codes[band] and gates(key[1 + pair]) == key[1:])
        if len(shifts) < 2:
            raise ModelError(f"code {self.codes[band]}: no core runs with a shift on the "
                             f"{('nfet', 'pfet')[pair]} gates")
        low, high = shifts[0], shifts[-1]
        return ((self.frequency(band, vtune, gates(high)) - self.frequency(band, vtune, gates(low)))
                / (high - low))

    def k_bias(self, band, vtune):
        """df / d vbn."""
        return self.gate_slope(band, vtune, NFET)

    def tune_to(self, band, f_target):
        """vtune for f_target in a band, or None when the band does not reach it."""
        def error(vtune):
            return self.frequency(band, vtune) - f_target
        low, high = VTUNE_RANGE
        if error(low) * error(high) > 0:
            return None
        return brentq(error, low, high, xtol=1e-5)

    def operating_point(self, f_target=2.44e9):
        """The band whose vtune for f_target sits nearest mid-range, with the tank there."""
        middle = sum(VTUNE_RANGE) / 2
        choices = [(band, self.tune_to(band, f_target)) for band in range(BANDS)]
        choices = [(band, vtune) for band, vtune in choices if vtune is not None]
        if not choices:
            raise ModelError(f"no band reaches {f_target / 1e9:.3f} GHz")
        band, vtune = min(choices, key=lambda choice: abs(choice[1] - middle))
        f, amplitude = self.solve(band, vtune)
        w = 2 * np.pi * f
        tank = self.tank(f, band, vtune, amplitude)
        series = 1 / (self.series_r + 1j * w * self.inductance)
        c_diff = (self.admittance(f, band, vtune, amplitude) - tank.real - series).imag / w
        g_tank = tank.real
        return {
            "band": band,
            "vtune": vtune,
            "code": self.codes[band],
            "f_hz": f,
            "amp_vpk": self.peak(f, band, vtune, amplitude),
            "amp_fundamental_vpk": amplitude,
            "c_diff_f": c_diff,
            "l_h": self.inductance,
            "g_tank_s": g_tank,
            "q_tank": w * c_diff / g_tank,
            "kvco_hz_per_v": self.kvco(band, vtune),
            "k_bias_hz_per_v": self.k_bias(band, vtune),
            "k_pgate_hz_per_v": self.gate_slope(band, vtune, PFET),
        }
