"""measure/idd.py and measure/pushing.py run as scripts on synthetic run folders."""
import numpy as np
import pytest

from cases import generate


# supply current

def test_idd(script, tmp_path):
    """The dense stretch at the start of the second half would pull an unweighted mean low."""
    generate.idd_case(str(tmp_path))
    code, result, error = script("idd", tmp_path)
    assert code == 0, error
    assert result["idd_low_band_ma"] == pytest.approx(3.7, rel=1e-3)
    assert result["idd_top_band_ma"] == pytest.approx(2.9, rel=1e-3)
    assert result["idd_off_ua"] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("currents", [{"low": -3.7e-3}, {"top": -2.9e-3}, {"off": -0.4e-6}])
def test_idd_wrong_sign_fails(script, tmp_path, currents):
    generate.idd_case(str(tmp_path), **currents)
    code, result, error = script("idd", tmp_path)
    assert code != 0 and not result
    assert "not positive" in error


def test_idd_tank_dead_fails(script, tmp_path):
    generate.idd_case(str(tmp_path))
    t, vectors = generate.idd_record(2.9e-3, 1.2, 2)
    vectors["vtank"] = generate.decaying_ring(t, 1.5e-9)
    generate.write_wrdata(str(tmp_path / "idd_top.txt"), t, vectors)
    code, result, error = script("idd", tmp_path)
    assert code != 0 and not result
    assert "idd_top.txt: amplitude" in error


def test_idd_off_still_running_fails(script, tmp_path):
    generate.idd_case(str(tmp_path), off_tank=1.0)
    code, result, error = script("idd", tmp_path)
    assert code != 0 and not result
    assert "idd_off.txt: tank still swings" in error


@pytest.mark.parametrize("name", ["idd_low.txt", "idd_top.txt", "idd_off.txt"])
def test_idd_missing_fails(script, tmp_path, name):
    generate.idd_case(str(tmp_path))
    (tmp_path / name).unlink()
    code, result, error = script("idd", tmp_path)
    assert code != 0 and not result
    assert f"{name}: missing" in error


def test_idd_missing_vector_fails(script, tmp_path):
    generate.idd_case(str(tmp_path))
    t, vectors = generate.idd_record(3.7e-3, 1.6, 1)
    generate.write_wrdata(str(tmp_path / "idd_low.txt"), t, {"vtank": vectors["vtank"]})
    code, result, error = script("idd", tmp_path)
    assert code != 0 and not result
    assert "idd_low.txt: no vector idd" in error


# pushing

@pytest.mark.parametrize("f_low, f_high, sign", [(2.44e9, 2.4446e9, 1), (2.4446e9, 2.44e9, -1)])
def test_pushing(script, tmp_path, f_low, f_high, sign):
    generate.pushing_case(str(tmp_path), f_low=f_low, f_high=f_high)
    code, result, error = script("pushing", tmp_path)
    assert code == 0, error
    assert result["f_lo_ghz"] == pytest.approx(f_low / 1e9, rel=1e-6)
    assert result["f_hi_ghz"] == pytest.approx(f_high / 1e9, rel=1e-6)
    assert result["supply_step_v"] == pytest.approx(0.1, rel=1e-3)
    assert result["pushing_mhz_per_v"] == pytest.approx(46.0, rel=0.01)
    assert result["pushing_signed_mhz_per_v"] == pytest.approx(sign * 46.0, rel=0.01)


def test_pushing_uses_recorded_supply(script, tmp_path):
    """A 0.08 V step at the pins, as a source resistance would leave it."""
    generate.pushing_case(str(tmp_path), vdd_low=1.76, vdd_high=1.84)
    code, result, error = script("pushing", tmp_path)
    assert code == 0, error
    assert result["supply_step_v"] == pytest.approx(0.08, rel=1e-3)
    assert result["pushing_mhz_per_v"] == pytest.approx(57.5, rel=0.01)


@pytest.mark.parametrize("vdd_low, vdd_high, reason", [
    (1.85, 1.75, "not positive"),
    (1.8, 1.8, "not positive"),
    (1.79, 1.81, "outside"),
    (1.5, 1.85, "outside"),
])
def test_pushing_bad_step_fails(script, tmp_path, vdd_low, vdd_high, reason):
    generate.pushing_case(str(tmp_path), vdd_low=vdd_low, vdd_high=vdd_high)
    code, result, error = script("pushing", tmp_path)
    assert code != 0 and not result
    assert reason in error


def test_pushing_missing_run_fails(script, tmp_path):
    generate.pushing_case(str(tmp_path))
    (tmp_path / "push_hi.txt").unlink()
    code, result, error = script("pushing", tmp_path)
    assert code != 0 and not result
    assert "push_hi.txt: missing" in error


def test_pushing_noise_fails(script, tmp_path):
    generate.pushing_case(str(tmp_path))
    t = generate.time_base()
    generate.write_wrdata(str(tmp_path / "push_lo.txt"), t,
                          {"vtank": generate.narrowband_noise(t, seed=2, f=2.4e9, rms=2.0),
                           "vdd": np.full_like(t, 1.75)})
    code, result, error = script("pushing", tmp_path)
    assert code != 0 and not result
    assert "push_lo.txt: envelope not settled" in error
