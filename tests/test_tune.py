"""measure/tune.py: worst-case picks on tables, then the script on 24 synthetic runs."""
import numpy as np
import pytest

import tune
from cases import generate

QUIET = {"core": 1.0, "varactor": 0.5, "bank": 1.0, "buffer": 1.0}


def table(base=generate.TUNE_BASE_GHZ, rise=generate.TUNE_RISE_GHZ):
    return np.add.outer(base, rise) * 1e9


def figures(f, swing=None, peaks=None):
    swing = np.full((8, 3), 0.6) if swing is None else swing
    peaks = [QUIET] * 24 if peaks is None else peaks
    return dict(tune.figures(f, np.full((8, 3), 1.5), swing, peaks))


# worst-case picks, each with the odd value at either end of the table

@pytest.mark.parametrize("cell", [(0, 0), (7, 2)])
def test_f_low_picks_least(cell):
    f = table()
    f[cell] = 2.0e9
    assert figures(f)["f_low_ghz"] == pytest.approx(2.0)


@pytest.mark.parametrize("cell", [(0, 0), (7, 2)])
def test_f_high_picks_greatest(cell):
    f = table()
    f[cell] = 2.9e9
    assert figures(f)["f_high_ghz"] == pytest.approx(2.9)


@pytest.mark.parametrize("band, expected", [(0, 12.0), (6, 12.0), (3, -8.0)])
def test_overlap_picks_least(band, expected):
    """Bands 70 MHz apart with 100 MHz of range overlap by 30 MHz. Moving the bands
    below band B down opens only the pair (B, B + 1)."""
    f = table(base=2.64 - 0.07 * np.arange(8))
    f[band + 1:] -= (30 - expected) * 1e6
    assert figures(f)["overlap_min_mhz"] == pytest.approx(expected)


def test_overlap_gap_is_negative():
    f = table(base=2.6 - 0.12 * np.arange(8))
    assert figures(f)["overlap_min_mhz"] == pytest.approx(-20.0)


def test_overlap_uses_band_edges():
    """The edges of a band are its least and greatest point, wherever they fall."""
    f = table(base=2.64 - 0.07 * np.arange(8))
    f[4] = f[4, ::-1]
    assert figures(f)["overlap_min_mhz"] == pytest.approx(30.0)


@pytest.mark.parametrize("cell", [(0, 0), (7, 2)])
def test_out_min_picks_least(cell):
    swing = np.full((8, 3), 0.6)
    swing[cell] = 0.35
    assert figures(table(), swing)["out_min_mvpp"] == pytest.approx(350.0)


@pytest.mark.parametrize("band, point", [(0, 0), (7, 1), (3, 0), (3, 1)])
def test_tune_step_picks_least(band, point):
    f = table()
    f[band, point + 1] = f[band, point] + 13e6
    if point == 0:
        f[band, 2] = f[band, 1] + 60e6
    assert figures(f)["tune_step_min_mhz"] == pytest.approx(13.0)


def test_tune_step_keeps_falling_sign():
    f = table()
    f[5, 2] = f[5, 1] - 7e6
    assert figures(f)["tune_step_min_mhz"] == pytest.approx(-7.0)


@pytest.mark.parametrize("run", [0, 23])
def test_stress_picks_greatest(run):
    peaks = [QUIET] * 24
    peaks[run] = dict(QUIET, varactor=1.2)
    peaks[23 - run] = dict(QUIET, core=1.8)
    result = figures(table(), peaks=peaks)
    assert result["stress_varactor_v"] == pytest.approx(1.2)
    assert result["stress_core_v"] == pytest.approx(1.8)
    assert result["stress_peak_v"] == pytest.approx(1.8)


def test_amplitude_is_mid_point():
    amplitude = np.add.outer(np.arange(8) * 0.01, [1.0, 1.5, 2.0])
    result = dict(tune.figures(table(), amplitude, np.full((8, 3), 0.6), [QUIET] * 24))
    assert [result[f"amp_b{band}_vpk"] for band in range(8)] == pytest.approx(1.5 + np.arange(8) * 0.01)


def test_output_swing_cycles():
    """Peak-to-peak of vout is taken cycle by cycle, so a slow drift does not add to it."""
    t = generate.time_base(10e-9, seed=2)
    vout = generate.sine(t, amplitude=0.3) + 0.05 * t / t[-1]
    edges = np.arange(5, 20) / generate.F0
    assert tune.output_swing(t, vout, edges) == pytest.approx(0.6, abs=0.002)


# the script on 24 runs

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tune")
    generate.tune_case(str(folder))
    return folder


def test_tune_script(script, runs):
    code, result, error = script("tune", runs)
    assert code == 0, error
    assert result["f_low_ghz"] == pytest.approx(2.150, rel=1e-5)
    assert result["f_high_ghz"] == pytest.approx(2.740, rel=1e-5)
    assert result["overlap_min_mhz"] == pytest.approx(25.0, abs=0.1)
    assert result["out_min_mvpp"] == pytest.approx(450.0, rel=2e-3)
    assert result["tune_step_min_mhz"] == pytest.approx(30.0, abs=0.1)
    for band in range(8):
        assert result[f"amp_b{band}_vpk"] == pytest.approx(generate.TUNE_AMPLITUDE[band], rel=1e-3)
        for point in range(3):
            expected = generate.TUNE_F[band, point] / 1e9
            assert result[f"f_b{band}_v{point}_ghz"] == pytest.approx(expected, rel=1e-5)
    assert result["stress_core_v"] == pytest.approx(1.7, abs=2e-3)
    assert result["stress_varactor_v"] == pytest.approx(0.7, abs=2e-3)
    assert result["stress_bank_v"] == pytest.approx(generate.BANK_SPIKE_V, abs=1e-6)
    assert result["stress_buffer_v"] == pytest.approx(1.46, abs=2e-3)
    assert result["stress_peak_v"] == pytest.approx(generate.BANK_SPIKE_V, abs=1e-6)


def linked(runs, folder, leave_out=()):
    for path in runs.iterdir():
        if path.name not in leave_out:
            (folder / path.name).symlink_to(path)
    return folder


def test_tune_missing_run_fails(script, runs, tmp_path):
    code, result, error = script("tune", linked(runs, tmp_path, ["tune_b5_v2.txt"]))
    assert code != 0 and not result
    assert "tune_b5_v2.txt: missing" in error


def test_tune_dead_band_fails(script, runs, tmp_path):
    folder = linked(runs, tmp_path, ["tune_b7_v0.txt"])
    t, vectors = generate.tune_run(7, 0)
    vectors["vtank"] = generate.decaying_ring(t, 60e-9, f=2.15e9)
    generate.write_wrdata(str(folder / "tune_b7_v0.txt"), t, vectors)
    code, result, error = script("tune", folder)
    assert code != 0 and not result
    assert "tune_b7_v0.txt" in error and "not settled" in error


def test_tune_missing_stress_node_fails(script, runs, tmp_path):
    folder = linked(runs, tmp_path, ["tune_b2_v1.txt"])
    t, vectors = generate.tune_run(2, 1)
    del vectors["var_gaten"]
    generate.write_wrdata(str(folder / "tune_b2_v1.txt"), t, vectors)
    code, result, error = script("tune", folder)
    assert code != 0 and not result
    assert "tune_b2_v1.txt: no vector var_gaten" in error
