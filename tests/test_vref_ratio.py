"""measure/vref_ratio.py on synthetic runs of a known divider ratio."""
import numpy as np
import pytest

from cases.generate import write_wrdata

STEP = 50e-12
EN_AT = 5e-9


def record(folder, ratio=0.687, vdd=1.8, current=177e-6, tau=4.2e-9, stop=200e-9):
    """vvar falls from vdd to ratio * vdd after en, as the filter charges through the divider."""
    t = np.arange(round(stop / STEP) + 1) * STEP
    after = np.clip(t - EN_AT, 0, None)
    vvar = vdd * (ratio + (1 - ratio) * np.exp(-after / tau))
    supply = np.where(t > EN_AT, current, 1e-12)
    write_wrdata(str(folder / "vref_ratio.txt"), t,
                 {"vvar": vvar, "vdd": np.full_like(t, vdd), "supply": supply})


def test_settled_divider(script, tmp_path):
    record(tmp_path)
    code, result, error = script("vref_ratio", tmp_path)
    assert code == 0, error
    assert result["vref_ratio"] == pytest.approx(0.687, abs=1e-5)
    assert result["vref_current_ua"] == pytest.approx(177.0, rel=1e-4)


def test_ratio_follows_the_supply(script, tmp_path):
    record(tmp_path, ratio=0.65, vdd=1.71, current=150e-6)
    code, result, error = script("vref_ratio", tmp_path)
    assert code == 0, error
    assert result["vref_ratio"] == pytest.approx(0.65, abs=1e-5)
    assert result["vref_current_ua"] == pytest.approx(150.0, rel=1e-4)


def test_unsettled_filter_fails(script, tmp_path):
    record(tmp_path, tau=60e-9)
    code, result, error = script("vref_ratio", tmp_path)
    assert code == 1 and not result
    assert "vvar moved" in error


def test_current_out_of_the_cell_fails(script, tmp_path):
    record(tmp_path, current=-177e-6)
    code, result, error = script("vref_ratio", tmp_path)
    assert code == 1 and not result
    assert "not positive" in error


def test_short_run_fails(script, tmp_path):
    record(tmp_path, stop=30e-9)
    code, result, error = script("vref_ratio", tmp_path)
    assert code == 1 and not result
    assert "ns kept" in error


def test_missing_file_fails(script, tmp_path):
    code, result, error = script("vref_ratio", tmp_path)
    assert code == 1 and not result
    assert "vref_ratio.txt: missing" in error


def test_garbled_file_fails(script, tmp_path):
    record(tmp_path)
    path = tmp_path / "vref_ratio.txt"
    lines = path.read_text().splitlines()
    lines[2000] = "1.0e-07 1.23 nonsense"
    path.write_text("\n".join(lines) + "\n")
    code, result, error = script("vref_ratio", tmp_path)
    assert code == 1 and not result
    assert "vref_ratio.txt" in error


def test_missing_vector_fails(script, tmp_path):
    record(tmp_path)
    path = tmp_path / "vref_ratio.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("supply", "idd")
    path.write_text("\n".join(lines) + "\n")
    code, result, error = script("vref_ratio", tmp_path)
    assert code == 1 and not result
    assert "no vector supply" in error
