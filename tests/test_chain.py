"""measure/chain.py run as a script on synthetic run folders."""
import numpy as np
import pytest

from cases import generate


def case(folder, **options):
    generate.chain_case(str(folder), **options)
    return folder


def test_chain(script, tmp_path):
    code, result, error = script("chain", case(tmp_path))
    assert code == 0, error
    assert result["f_vco_ghz"] == pytest.approx(2.44, rel=1e-5)
    assert result["f_div_ghz"] == pytest.approx(1.22, rel=1e-5)
    assert result["div_ratio"] == pytest.approx(2.0, abs=1e-4)
    assert result["amp_vpk"] == pytest.approx(1.6, rel=1e-3)


def test_chain_uneven_steps(script, tmp_path):
    t = generate.time_base(seed=9)
    folder = case(tmp_path, t=t, tank=generate.sine(t), divider=generate.sine(t, generate.F0 / 2, 0.4))
    code, result, error = script("chain", folder)
    assert code == 0, error
    assert result["div_ratio"] == pytest.approx(2.0, abs=1e-4)


def test_chain_from_environment(script, tmp_path):
    code, result, error = script("chain", env={"SIGNOFF_DIR": str(case(tmp_path))})
    assert code == 0, error
    assert result["div_ratio"] == pytest.approx(2.0, abs=1e-4)


def test_chain_swapped_signs(script, tmp_path):
    t = generate.time_base()
    folder = case(tmp_path, tank=-generate.sine(t), divider=-generate.sine(t, generate.F0 / 2, 0.4))
    code, result, error = script("chain", folder)
    assert code == 0, error
    assert result["div_ratio"] == pytest.approx(2.0, abs=1e-4)
    assert result["amp_vpk"] == pytest.approx(1.6, rel=1e-3)


def test_chain_divide_by_four(script, tmp_path):
    t = generate.time_base()
    folder = case(tmp_path, divider=generate.sine(t, generate.F0 / 4, 0.4))
    code, result, error = script("chain", folder)
    assert code == 0, error
    assert result["div_ratio"] == pytest.approx(4.0, abs=2e-4)


@pytest.mark.parametrize("divider, reason", [
    (lambda t: generate.sine(t, generate.F0 / 2, 0.08), "swing"),
    (lambda t: np.full_like(t, 0.3), "swing"),
    (lambda t: np.where(t < 30e-9, generate.sine(t, generate.F0 / 2, 0.4), 0.2), "stops toggling"),
])
def test_chain_dead_divider_fails(script, tmp_path, divider, reason):
    code, result, error = script("chain", case(tmp_path, divider=divider(generate.time_base())))
    assert code != 0 and not result
    assert reason in error


@pytest.mark.parametrize("tank, reason", [
    (lambda t: generate.decaying_ring(t, 100e-9), "not settled"),
    (lambda t: generate.decaying_ring(t, 1.3e-9), "under 0.5 V"),
    (lambda t: generate.narrowband_noise(t, seed=7, f=2.4e9, rms=2.0), "not settled"),
])
def test_chain_dead_tank_fails(script, tmp_path, tank, reason):
    code, result, error = script("chain", case(tmp_path, tank=tank(generate.time_base())))
    assert code != 0 and not result
    assert reason in error


def test_chain_missing_fails(script, tmp_path):
    code, result, error = script("chain", tmp_path)
    assert code != 0 and not result
    assert "chain.txt: missing" in error


def test_no_folder_fails(script):
    code, result, error = script("chain")
    assert code != 0 and not result
    assert "SIGNOFF_DIR" in error


@pytest.mark.parametrize("damage", ["cut", "nan", "text", "short", "header", "renamed"])
def test_chain_garbled_fails(script, tmp_path, damage):
    path = case(tmp_path) / "chain.txt"
    lines = path.read_text().splitlines()
    if damage == "cut":
        lines[-1] = lines[-1][:len(lines[-1]) // 2].rstrip()
    elif damage == "nan":
        lines[5000] = lines[5000].rsplit(" ", 1)[0] + " nan"
    elif damage == "text":
        lines[5000] = lines[5000].replace(" ", " v(tank) ", 1)
    elif damage == "short":
        lines = lines[:2500]
    elif damage == "header":
        lines = lines[1:]
    else:
        lines[0] = lines[0].replace("vdiv", "vdiv2")
    path.write_text("\n".join(lines) + "\n")
    code, result, error = script("chain", tmp_path)
    assert code != 0 and not result
    assert error.count("\n") == 1 and error.startswith("chain.py: chain.txt: ")
