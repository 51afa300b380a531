"""measure/startup.py on synthetic start-ups."""
import numpy as np
import pytest

import startup
from cases import generate
from waveform import MeasureError

T90 = 20e-9 * np.log(10)


def test_known_t90():
    t, tank, en = generate.startup_signals()
    t90, deviation, final, f_probe = startup.startup(t, tank, en)
    assert t90 == pytest.approx(T90, abs=0.5e-9)
    # a clean approach from below reads the 1 % band it settles into
    assert deviation <= 0.01
    assert final == pytest.approx(generate.AMPLITUDE, rel=1e-3)
    assert f_probe == pytest.approx(generate.F0, rel=1e-4)


def test_t90_follows_edge():
    t, tank, en = generate.startup_signals(edge=30e-9, tau=10e-9)
    assert startup.startup(t, tank, en)[0] == pytest.approx(10e-9 * np.log(10), abs=0.5e-9)


def test_tank_sign_swapped():
    t, tank, en = generate.startup_signals()
    assert startup.startup(t, -tank, en)[0] == pytest.approx(T90, abs=0.5e-9)


def test_probe_frequency_near_100ns():
    """The tank runs 1 % fast until 100 ns after en, then settles to F0: the probe straddles it."""
    t, _, en = generate.startup_signals(tau=5e-9)
    shift = np.where(t < 105e-9, 1.01 * generate.F0 * t, generate.F0 * t + 0.01 * generate.F0 * 105e-9)
    tank = generate.AMPLITUDE * (1 - np.exp(-np.clip(t - 5e-9, 0, None) / 5e-9)) * np.sin(2 * np.pi * shift)
    assert startup.startup(t, tank, en)[3] == pytest.approx(1.005 * generate.F0, rel=1e-3)


def test_enable_swapped_fails():
    t, tank, en = generate.startup_signals()
    with pytest.raises(MeasureError, match="en falls"):
        startup.startup(t, tank, generate.VDD - en)


def test_enable_pulse_fails():
    t, tank, en = generate.startup_signals()
    with pytest.raises(MeasureError, match="en falls"):
        startup.startup(t, tank, en - generate.enable(t, 200e-9))


@pytest.mark.parametrize("level", [0.0, generate.VDD])
def test_enable_flat_fails(level):
    t, tank, _ = generate.startup_signals()
    with pytest.raises(MeasureError, match="en has no edge"):
        startup.startup(t, tank, np.full_like(t, level))


@pytest.mark.parametrize("end", [60e-9, 54e-9])
def test_cut_before_settling_fails(end):
    t, tank, en = generate.startup_signals()
    keep = t <= end
    with pytest.raises(MeasureError, match="not settled"):
        startup.startup(t[keep], tank[keep], en[keep])


def test_cut_before_probe_fails():
    t, tank, en = generate.startup_signals(tau=2e-9)
    keep = t <= 102e-9
    with pytest.raises(MeasureError, match="around 100 ns"):
        startup.startup(t[keep], tank[keep], en[keep])


@pytest.mark.parametrize("count, passes", [(20, False), (21, True)])
def test_cycles_after_t90(count, passes):
    """A tenth of the amplitude steps to full at a rising zero crossing, and the record ends
    just after count full cycles. The first of them is the t90 cycle, timed at its middle."""
    period = 1 / generate.F0
    t_on = (np.ceil(155e-9 / period) - 0.3 / (2 * np.pi)) * period
    t = generate.time_base(t_on + (count + 0.1) * period, 2e-12)
    tank = generate.sine(t) * np.where(t >= t_on, 1.0, 0.1)
    en = generate.enable(t, 5e-9)
    if passes:
        t90 = startup.startup(t, tank, en)[0]
        assert t90 == pytest.approx(t_on + 0.5 * period - 5e-9, abs=0.02e-9)
    else:
        with pytest.raises(MeasureError, match="cycles after t90, the final amplitude needs 20"):
            startup.startup(t, tank, en)


def test_overshoot_shows():
    """A 12 % overshoot that rings down before the last 20 cycles."""
    t, tank, en = generate.startup_signals(tau=5e-9)
    bump = 1 + 0.12 * np.exp(-((t - 40e-9) / 15e-9) ** 2)
    deviation = startup.startup(t, tank * bump, en)[1]
    assert deviation == pytest.approx(0.12, abs=0.005)


def test_squegging_fails_settle():
    t, tank, en = generate.startup_signals(modulation=0.1)
    with pytest.raises(MeasureError, match="not settled"):
        startup.startup(t, tank, en)


def test_squegging_that_dies_out_shows():
    """A 10 % envelope ripple that stops before the last 20 cycles is still in the deviation."""
    t, _, en = generate.startup_signals()
    ripple = 1 + 0.1 * np.sin(2 * np.pi * 10e6 * t) * (t < 250e-9)
    tank = generate.growing(t, 5e-9, 20e-9) * ripple
    assert startup.startup(t, tank, en)[1] > 0.08


def test_noise_only_fails():
    t, _, en = generate.startup_signals()
    noise = generate.narrowband_noise(t, seed=4, f=2.4e9, rms=2.0)
    with pytest.raises(MeasureError, match="not settled"):
        startup.startup(t, noise, en)


# the script

def test_startup_script(script, tmp_path):
    generate.startup_case(str(tmp_path))
    code, result, error = script("startup", tmp_path)
    assert code == 0, error
    assert result["t90_ns"] == pytest.approx(T90 * 1e9, abs=0.5)
    assert result["envelope_dev_pct"] <= 1
    assert result["amp_vpk"] == pytest.approx(1.6, rel=1e-3)
    assert result["f_100ns_ghz"] == pytest.approx(2.44, rel=1e-4)
    assert result["stress_core_v"] == pytest.approx(1.7, abs=3e-3)
    assert result["stress_peak_v"] == pytest.approx(1.832, abs=3e-3)


def test_startup_script_vdd_from_corner(script, tmp_path):
    generate.startup_case(str(tmp_path), with_vdd=False)
    code, result, error = script("startup", tmp_path, env={"SIGNOFF_VDD": "1.89"})
    assert code == 0, error
    assert result["stress_core_v"] == pytest.approx(1.79, abs=3e-3)
    code, result, error = script("startup", tmp_path)
    assert code != 0 and not result
    assert "SIGNOFF_VDD" in error


def test_startup_script_enable_swapped_fails(script, tmp_path):
    generate.startup_case(str(tmp_path), swap_enable=True)
    code, result, error = script("startup", tmp_path)
    assert code != 0 and not result
    assert "startup.txt: en falls" in error


def test_startup_script_missing_fails(script, tmp_path):
    code, result, error = script("startup", tmp_path)
    assert code != 0 and not result
    assert "startup.txt: missing" in error
