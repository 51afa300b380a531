"""measure/stress_ends.py: band 0 with vtune at 0 V and at vdd."""
import numpy as np
import pytest

from cases import generate


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stress_ends")
    generate.stress_ends_case(str(folder))
    return folder


def test_stress_ends_script(script, runs):
    """At vtune 0 V the gate peaks at vvar plus 0.75 of 0.95 V, 1.843 V over the well, source
    and drain. At vtune = vdd they sit 1.89 V up, 1.473 V over the gate's trough."""
    code, result, error = script("stress_ends", runs)
    assert code == 0, error
    peak = generate.STRESS_VVAR + 0.75 * 0.95
    assert result["stress_varactor_v0_v"] == pytest.approx(peak, abs=2e-3)
    assert result["stress_varactor_v1_v"] == pytest.approx(1.89 - generate.STRESS_VVAR + 0.7125,
                                                           abs=2e-3)
    assert result["stress_varactor_v"] == pytest.approx(peak, abs=2e-3)
    # core: pfet source at vdd against the tank trough, 1.89 - (0.9 - 0.95)
    assert result["stress_core_v"] == pytest.approx(1.94, abs=2e-3)
    assert result["stress_peak_v"] == pytest.approx(1.94, abs=2e-3)
    assert result["amp_v0_vpk"] == pytest.approx(1.9, rel=1e-3)


def test_vtune_at_vdd_counts(script, runs, tmp_path, linked):
    """A low vvar with vtune at vdd puts the well 1.89 + 0.95 - 0.3 V over the gate."""
    folder = linked(runs, tmp_path, ["stress_v1.txt"])
    t, vectors = generate.stress_run(generate.STRESS_VDD, seed=9)
    vectors["var_gatep"] = vectors["var_gatep"] - generate.STRESS_VVAR + 0.3
    vectors["var_gaten"] = vectors["var_gaten"] - generate.STRESS_VVAR + 0.3
    generate.write_wrdata(str(folder / "stress_v1.txt"), t, vectors)
    code, result, error = script("stress_ends", folder)
    assert code == 0, error
    assert result["stress_varactor_v1_v"] == pytest.approx(1.89 - 0.3 + 0.7125, abs=2e-3)
    assert result["stress_peak_v"] == pytest.approx(2.3025, abs=2e-3)


def test_missing_end_fails(script, runs, tmp_path, linked):
    code, result, error = script("stress_ends", linked(runs, tmp_path, ["stress_v1.txt"]))
    assert code != 0 and not result
    assert "stress_v1.txt: missing" in error


def test_dead_tank_fails(script, runs, tmp_path, linked):
    """A tank that stopped would show little stress, so it fails instead."""
    folder = linked(runs, tmp_path, ["stress_v0.txt"])
    t, vectors = generate.stress_run(0.0, seed=11)
    vectors["vtank"] = generate.decaying_ring(t, 2e-9, f=2.7e9)
    generate.write_wrdata(str(folder / "stress_v0.txt"), t, vectors)
    code, result, error = script("stress_ends", folder)
    assert code != 0 and not result
    assert "stress_v0.txt" in error


def test_missing_node_fails(script, runs, tmp_path, linked):
    folder = linked(runs, tmp_path, ["stress_v0.txt"])
    t, vectors = generate.stress_run(0.0, seed=12)
    del vectors["var_gatep"]
    generate.write_wrdata(str(folder / "stress_v0.txt"), t, vectors)
    code, result, error = script("stress_ends", folder)
    assert code != 0 and not result
    assert "no vector var_gatep" in error
