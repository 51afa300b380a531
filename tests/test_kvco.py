"""measure/kvco.py: local Kvco picks on tables, then the script on 14 synthetic runs."""
import numpy as np
import pytest

import kvco
from cases import generate


def figures(slopes):
    return dict(kvco.figures(generate.kvco_table(np.array(slopes, dtype=float))))


RISING = generate.KVCO_SLOPES.tolist()


def test_known_slopes():
    result = figures(RISING)
    assert result["kvco_min_mhz_per_v"] == pytest.approx(25.0)
    assert result["kvco_max_mhz_per_v"] == pytest.approx(150.0)
    assert result["kvco_ratio"] == pytest.approx(6.0)
    assert result["kvco_b0_min_mhz_per_v"] == pytest.approx(40.0)
    assert result["kvco_b7_max_mhz_per_v"] == pytest.approx(85.0)


def test_slope_is_per_volt():
    """Seven points 1.3 / 6 V apart, 20 MHz a step, are 92.3 MHz/V."""
    f = np.add.outer([2.62e9, 2.2e9], 20e6 * np.arange(7))
    result = dict(kvco.figures(f))
    assert result["kvco_min_mhz_per_v"] == pytest.approx(20 / (1.3 / 6))
    assert result["kvco_ratio"] == pytest.approx(1.0)


def test_falling_interval_is_least():
    slopes = [row[:] for row in RISING]
    slopes[1][5] = -12.0
    result = figures(slopes)
    assert result["kvco_min_mhz_per_v"] == pytest.approx(-12.0)
    assert result["kvco_ratio"] == -1.0


def test_flat_interval_has_no_ratio():
    slopes = [row[:] for row in RISING]
    slopes[0][0] = 0.0
    result = figures(slopes)
    assert result["kvco_min_mhz_per_v"] == pytest.approx(0.0, abs=1e-6)
    assert result["kvco_ratio"] == -1.0


@pytest.mark.parametrize("low, high", [((0, 5), (1, 0)), ((1, 0), (0, 5))])
def test_extremes_in_either_band(low, high):
    slopes = np.full((2, 6), 50.0)
    slopes[low] = 10.0
    slopes[high] = 70.0
    result = figures(slopes)
    assert result["kvco_min_mhz_per_v"] == pytest.approx(10.0)
    assert result["kvco_max_mhz_per_v"] == pytest.approx(70.0)
    assert result["kvco_ratio"] == pytest.approx(7.0)


# the script on 14 runs

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kvco")
    generate.kvco_case(str(folder))
    return folder


def test_kvco_script(script, runs):
    code, result, error = script("kvco", runs)
    assert code == 0, error
    assert result["kvco_min_mhz_per_v"] == pytest.approx(25.0, abs=0.1)
    assert result["kvco_max_mhz_per_v"] == pytest.approx(150.0, abs=0.1)
    assert result["kvco_ratio"] == pytest.approx(6.0, abs=0.03)
    f = generate.kvco_table()
    assert result["f_b7_v6_ghz"] == pytest.approx(f[1, 6] / 1e9, rel=1e-5)


def test_kvco_missing_run_fails(script, runs, tmp_path, linked):
    code, result, error = script("kvco", linked(runs, tmp_path, ["kvco_b7_v3.txt"]))
    assert code != 0 and not result
    assert "kvco_b7_v3.txt: missing" in error


def test_kvco_dead_point_fails(script, runs, tmp_path, linked):
    folder = linked(runs, tmp_path, ["kvco_b0_v6.txt"])
    t = generate.time_base(generate.TUNE_DURATION, generate.TUNE_STEP, seed=5)
    generate.write_wrdata(str(folder / "kvco_b0_v6.txt"), t,
                          {"vtank": generate.decaying_ring(t, 3e-9, f=2.9e9),
                           "vtune": np.full_like(t, 1.5)})
    code, result, error = script("kvco", folder)
    assert code != 0 and not result
    assert "kvco_b0_v6.txt" in error
