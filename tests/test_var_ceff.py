"""measure/var_ceff.py on synthetic runs of known capacitance."""
import pytest

import var_ceff
from cases import var_ceff as case


def test_quadrature_current_is_capacitance():
    data = case.columns(200e-15, phase=1.1)
    t = data["time"][-820:]
    cap = var_ceff.capacitance(t, data["tankp"][-820:], data["itankp"][-820:])
    assert cap == pytest.approx(200e-15, rel=1e-3)


def test_inductive_current_is_negative():
    data = case.columns(100e-15)
    cap = var_ceff.capacitance(data["time"], data["tankn"], -data["itankn"])
    assert cap == pytest.approx(-100e-15, rel=1e-3)


def test_script(script, tmp_path):
    case.case(tmp_path)
    code, result, error = script("var_ceff", tmp_path)
    assert code == 0, error
    assert result["var_cmax_ff"] == pytest.approx(290.0, rel=2e-3)
    assert result["var_cmin_ff"] == pytest.approx(155.0, rel=2e-3)
    assert result["var_span_ff"] == pytest.approx(135.0, rel=5e-3)
    assert result["var_side_diff_ff"] < 0.5


def test_rising_capacitance_gives_negative_span(script, tmp_path):
    case.case(tmp_path, low=150e-15, high=250e-15)
    code, result, error = script("var_ceff", tmp_path)
    assert code == 0, error
    assert result["var_span_ff"] == pytest.approx(-100.0, rel=5e-3)


def test_unsettled_gate_fails(script, tmp_path):
    case.case(tmp_path, drift=0.05)
    code, result, error = script("var_ceff", tmp_path)
    assert code == 1 and not result
    assert "gatep moved" in error


def test_missing_file_fails(script, tmp_path):
    case.case(tmp_path)
    (tmp_path / "var_ceff_1.5.txt").unlink()
    code, result, error = script("var_ceff", tmp_path)
    assert code == 1 and not result
    assert "var_ceff_1.5.txt: missing" in error


def test_short_run_fails(script, tmp_path):
    case.case(tmp_path)
    path = tmp_path / "var_ceff_0.2.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[-2000:]) + "\n")
    code, result, error = script("var_ceff", tmp_path)
    assert code == 1 and not result
    assert "ns kept" in error


def test_garbled_file_fails(script, tmp_path):
    case.case(tmp_path)
    path = tmp_path / "var_ceff_0.2.txt"
    lines = path.read_text().splitlines()
    lines[100] = "1.4e-07 0.85 nonsense"
    path.write_text("\n".join(lines) + "\n")
    code, result, error = script("var_ceff", tmp_path)
    assert code == 1 and not result
    assert "var_ceff_0.2.txt" in error
