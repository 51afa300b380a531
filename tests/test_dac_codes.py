"""measure/dac_codes.py on synthetic runs of the eight codes."""
import numpy as np
import pytest

from cases.generate import write_wrdata

VDD = 1.8
STEP = 0.1e-9


def ratio(code):
    below = 12 + 2 * code
    return below / (below + 17)


def write_case(folder, levels=None, drift=0.0):
    """One file a code, vbn at its level with a settled tail and a small ripple."""
    levels = [ratio(code) * VDD for code in range(8)] if levels is None else levels
    t = 150e-9 + np.arange(501) * STEP
    ripple = 20e-6 * np.sin(2 * np.pi * t / 7e-9)
    for code, vbn in enumerate(levels):
        tail = vbn - 2e-3 * np.exp(-(t - 100e-9) / 9e-9) + drift * (t - t[0]) / 50e-9
        write_wrdata(str(folder / f"dac_codes_{code:03b}.txt"), t,
                     {"vbn": tail + ripple, "vdd": np.full_like(t, VDD)})


def test_design_ratios(script, tmp_path):
    write_case(tmp_path)
    code, result, error = script("dac_codes", tmp_path)
    assert code == 0, error
    assert result["vbn_ratio_code3"] == pytest.approx(18 / 35, rel=2e-4)
    assert result["vbn_ratio_code4"] == pytest.approx(20 / 37, rel=2e-4)
    assert result["vbn_ratio_code0"] == pytest.approx(12 / 29, rel=2e-4)
    assert result["vbn_ratio_code7"] == pytest.approx(26 / 43, rel=2e-4)
    # the last step is the least, 34.7 mV at 1.8 V
    assert result["vbn_step_min_mv"] == pytest.approx((26 / 43 - 24 / 41) * VDD * 1e3, rel=1e-3)


def test_swapped_codes_step_negative(script, tmp_path):
    levels = [ratio(code) * VDD for code in range(8)]
    levels[4], levels[5] = levels[5], levels[4]
    write_case(tmp_path, levels)
    code, result, error = script("dac_codes", tmp_path)
    assert code == 0, error
    assert result["vbn_step_min_mv"] == pytest.approx(-(22 / 39 - 20 / 37) * VDD * 1e3, rel=1e-3)
    assert result["vbn_ratio_code4"] == pytest.approx(22 / 39, rel=2e-4)


def test_unsettled_run_fails(script, tmp_path):
    write_case(tmp_path, drift=2e-3)
    code, result, error = script("dac_codes", tmp_path)
    assert code == 1 and not result
    assert "vbn moved" in error


def test_missing_file_fails(script, tmp_path):
    write_case(tmp_path)
    (tmp_path / "dac_codes_101.txt").unlink()
    code, result, error = script("dac_codes", tmp_path)
    assert code == 1 and not result
    assert "dac_codes_101.txt: missing" in error


def test_garbled_file_fails(script, tmp_path):
    write_case(tmp_path)
    path = tmp_path / "dac_codes_011.txt"
    lines = path.read_text().splitlines()
    lines[200] = "1.7e-07 0.93 garbled"
    path.write_text("\n".join(lines) + "\n")
    code, result, error = script("dac_codes", tmp_path)
    assert code == 1 and not result
    assert "dac_codes_011.txt" in error


def test_missing_vector_fails(script, tmp_path):
    write_case(tmp_path)
    t = 150e-9 + np.arange(501) * STEP
    write_wrdata(str(tmp_path / "dac_codes_000.txt"), t, {"vbn": np.full_like(t, 0.7)})
    code, result, error = script("dac_codes", tmp_path)
    assert code == 1 and not result
    assert "dac_codes_000.txt: no vector vdd" in error
