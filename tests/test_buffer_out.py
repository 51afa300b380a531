"""measure/buffer_out.py on synthetic runs of known swing."""
import numpy as np
import pytest

import buffer_out
from cases.generate import F0, time_base, write_wrdata

DURATION = 20e-9
STEP = 4e-12


def columns(side=0.45, outn_sign=-1.0, divider=0.2, stall=None, f=F0):
    """Outputs of side volts peak each about 1.4 V, divider at half rate, on an uneven time base."""
    t = time_base(DURATION, STEP, seed=5)
    angle = 2 * np.pi * f * t + 0.7
    div = divider * np.sin(np.pi * f * t + 0.2)
    if stall is not None:
        div = np.where(t < stall, div, divider)
    t = t + 20e-9
    return t, {"outp": 1.4 + side * np.sin(angle), "outn": 1.4 + outn_sign * side * np.sin(angle),
               "divp": 1.3 + div, "divn": 1.3 - div}


def case(folder, **options):
    t, vectors = columns(**options)
    write_wrdata(folder / "buffer_out.txt", t, vectors)


def test_antiphase_sine_recovered(script, tmp_path):
    case(tmp_path)
    code, result, error = script("buffer_out", tmp_path)
    assert code == 0, error
    assert result["out_mvpp"] == pytest.approx(1800.0, rel=2e-3)
    assert result["div_ratio"] == pytest.approx(2.0, rel=1e-3)


def test_in_phase_outputs_give_their_difference(script, tmp_path):
    t, vectors = columns(side=0.3)
    vectors["outn"] = 1.4 + 0.25 * (vectors["outp"] - 1.4) / 0.3
    write_wrdata(tmp_path / "buffer_out.txt", t, vectors)
    code, result, error = script("buffer_out", tmp_path)
    assert code == 0, error
    assert result["out_mvpp"] == pytest.approx(100.0, rel=5e-3)


def test_swapped_columns_fail(script, tmp_path):
    t, vectors = columns()
    vectors["outp"], vectors["divp"] = vectors["divp"], vectors["outp"]
    vectors["outn"], vectors["divn"] = vectors["divn"], vectors["outn"]
    write_wrdata(tmp_path / "buffer_out.txt", t, vectors)
    code, result, error = script("buffer_out", tmp_path)
    assert code == 1 and not result
    assert "not at the 2.44 GHz drive" in error


def test_stalled_divider_fails(script, tmp_path):
    case(tmp_path, stall=32e-9 - 20e-9)
    code, result, error = script("buffer_out", tmp_path)
    assert code == 1 and not result
    assert "divider stops toggling" in error


def test_flat_divider_fails(script, tmp_path):
    case(tmp_path, divider=0.02)
    code, result, error = script("buffer_out", tmp_path)
    assert code == 1 and not result
    assert "divider swing" in error


def test_unsettled_swing_fails():
    t, vectors = columns()
    vout = (vectors["outp"] - vectors["outn"]) * (1 + 0.2 * (t - t[0]) / DURATION)
    with pytest.raises(buffer_out.MeasureError, match="output swing moved"):
        buffer_out.swing(t, vout)


def test_missing_file_fails(script, tmp_path):
    code, result, error = script("buffer_out", tmp_path)
    assert code == 1 and not result
    assert "buffer_out.txt: missing" in error


def test_garbled_file_fails(script, tmp_path):
    case(tmp_path)
    path = tmp_path / "buffer_out.txt"
    lines = path.read_text().splitlines()
    lines[200] = "2.08e-08 1.4 garbage"
    path.write_text("\n".join(lines) + "\n")
    code, result, error = script("buffer_out", tmp_path)
    assert code == 1 and not result
    assert "buffer_out.txt: garbled row" in error


def test_short_file_fails(script, tmp_path):
    case(tmp_path)
    path = tmp_path / "buffer_out.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[-3000:]) + "\n")
    code, result, error = script("buffer_out", tmp_path)
    assert code == 1 and not result
    assert "output cycles" in error
