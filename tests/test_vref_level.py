"""measure/vref_level.py on synthetic runs of a reference with a known level and supply slope."""
import numpy as np
import pytest

from cases.generate import write_wrdata

STEP = 50e-12
EN_AT = 5e-9
STEP_AT = 150e-9


def record(folder, vvar=1.218, slope=0.475, vdd=1.8, step=0.05, current=182e-6, tau=2.5e-9,
           stop=300e-9):
    """vvar falls from vdd to its level after en, then moves slope * step after the supply step."""
    t = np.arange(round(stop / STEP) + 1) * STEP
    after = np.clip(t - EN_AT, 0, None)
    level = vvar + (vdd - vvar) * np.exp(-after / tau)
    later = np.clip(t - STEP_AT, 0, None)
    level += np.where(t > STEP_AT, slope * step * (1 - np.exp(-later / tau)), 0)
    supply = np.where(t > EN_AT, current, 1e-12)
    rail = np.where(t > STEP_AT + 1e-9, vdd + step, vdd)
    write_wrdata(str(folder / "vref_level.txt"), t, {"vvar": level, "vdd": rail, "supply": supply})


def test_on_the_design_line(script, tmp_path):
    record(tmp_path)
    code, result, error = script("vref_level", tmp_path)
    assert code == 0, error
    assert result["vref_v"] == pytest.approx(1.218, abs=1e-5)
    assert result["vref_error_pct"] == pytest.approx(0.0, abs=2e-3)
    assert result["vref_slope"] == pytest.approx(0.475, abs=2e-3)
    assert result["vref_current_ua"] == pytest.approx(182.0, rel=1e-4)


def test_line_follows_the_supply(script, tmp_path):
    record(tmp_path, vvar=1.218 + 0.475 * (1.71 - 1.8), vdd=1.71, current=150e-6)
    code, result, error = script("vref_level", tmp_path)
    assert code == 0, error
    assert result["vref_error_pct"] == pytest.approx(0.0, abs=2e-3)


@pytest.mark.parametrize("vvar, error_pct", [(1.218 * 1.01, 1.0), (1.218 * 0.98, -2.0)])
def test_error_has_its_sign(script, tmp_path, vvar, error_pct):
    record(tmp_path, vvar=vvar)
    code, result, error = script("vref_level", tmp_path)
    assert code == 0, error
    assert result["vref_error_pct"] == pytest.approx(error_pct, abs=2e-3)


@pytest.mark.parametrize("slope", [0.69, 0.3])
def test_slope_is_measured(script, tmp_path, slope):
    record(tmp_path, slope=slope)
    code, result, error = script("vref_level", tmp_path)
    assert code == 0, error
    assert result["vref_slope"] == pytest.approx(slope, abs=2e-3)


def test_supply_step_down_fails(script, tmp_path):
    record(tmp_path, step=-0.05)
    code, result, error = script("vref_level", tmp_path)
    assert code == 1 and not result
    assert "supply step" in error


def test_unsettled_filter_fails(script, tmp_path):
    record(tmp_path, tau=60e-9)
    code, result, error = script("vref_level", tmp_path)
    assert code == 1 and not result
    assert "vvar moved" in error


def test_current_out_of_the_cell_fails(script, tmp_path):
    record(tmp_path, current=-182e-6)
    code, result, error = script("vref_level", tmp_path)
    assert code == 1 and not result
    assert "not positive" in error


def test_run_without_the_step_fails(script, tmp_path):
    record(tmp_path, stop=160e-9)
    code, result, error = script("vref_level", tmp_path)
    assert code == 1 and not result
    assert "does not cover" in error


def test_missing_file_fails(script, tmp_path):
    code, result, error = script("vref_level", tmp_path)
    assert code == 1 and not result
    assert "vref_level.txt: missing" in error


def test_garbled_file_fails(script, tmp_path):
    record(tmp_path)
    path = tmp_path / "vref_level.txt"
    lines = path.read_text().splitlines()
    lines[2000] = "1.0e-07 1.23 nonsense"
    path.write_text("\n".join(lines) + "\n")
    code, result, error = script("vref_level", tmp_path)
    assert code == 1 and not result
    assert "vref_level.txt" in error


def test_missing_vector_fails(script, tmp_path):
    record(tmp_path)
    path = tmp_path / "vref_level.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("supply", "idd")
    path.write_text("\n".join(lines) + "\n")
    code, result, error = script("vref_level", tmp_path)
    assert code == 1 and not result
    assert "no vector supply" in error
