"""measure/stress.py: block peaks against a pair-by-pair reference."""
import itertools

import numpy as np
import pytest

import stress
from cases import generate
from waveform import MeasureError


def reference(nodes):
    """Greatest voltage between any two terminals, pair by pair, for each block."""
    worst = dict.fromkeys(stress.BLOCKS, 0.0)
    for block, _, terminals in stress.DEVICES:
        for a, b in itertools.combinations(terminals, 2):
            worst[block] = max(worst[block], float(np.max(np.abs(nodes[a] - nodes[b]))))
    return worst


@pytest.fixture
def record():
    t = generate.time_base(10e-9, seed=4)
    return t, generate.stress_nodes(t, generate.sine(t))


def test_peaks_match_pairs(record):
    t, nodes = record
    columns = dict(nodes, vdd=np.full_like(t, 1.8))
    found = stress.peaks(t, columns)
    expected = reference(dict(columns, **{"0": np.zeros_like(t)}))
    assert found == pytest.approx(expected, abs=1e-12)


def test_hand_values(record):
    """Core 0.9 + 0.8 V, varactor 0.3 + 0.4 V, bank 1.8 + 0.032 V, buffer 1.3 + 0.16 V."""
    t, nodes = record
    found = stress.peaks(t, dict(nodes, vdd=np.full_like(t, 1.8)))
    assert found["core"] == pytest.approx(1.7, abs=1e-3)
    assert found["varactor"] == pytest.approx(0.7, abs=1e-3)
    assert found["bank"] == pytest.approx(1.832, abs=1e-3)
    assert found["buffer"] == pytest.approx(1.46, abs=1e-3)


def test_vdd_from_corner(record, monkeypatch):
    t, nodes = record
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    found = stress.peaks(t, nodes)
    assert found["core"] == pytest.approx(1.79, abs=1e-3)


def test_vdd_vector_wins(record, monkeypatch):
    t, nodes = record
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert stress.peaks(t, dict(nodes, vdd=np.full_like(t, 1.8)))["core"] == pytest.approx(1.7, abs=1e-3)


def test_no_vdd_fails(record, monkeypatch):
    t, nodes = record
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        stress.peaks(t, nodes)


def test_short_spike_counts(record):
    """A single sample of gate overshoot on the buffer is the block peak."""
    t, nodes = record
    nodes["buf_gaten"] = nodes["buf_gaten"].copy()
    nodes["buf_gaten"][len(t) // 2] = -0.6
    found = stress.peaks(t, dict(nodes, vdd=np.full_like(t, 1.8)))
    assert found["buffer"] == pytest.approx(1.3 - generate.sine(t)[len(t) // 2] / 10 + 0.6, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_combine_picks_greatest(order):
    low = {"core": 1.7, "varactor": 0.9, "bank": 1.2, "buffer": 1.5}
    high = {"core": 1.9, "varactor": 0.7, "bank": 1.4, "buffer": 1.1}
    runs = [low, high] if order == 0 else [high, low]
    worst = stress.combine(runs)
    assert worst == {"core": 1.9, "varactor": 0.9, "bank": 1.4, "buffer": 1.5}
    rows = dict(stress.figures(worst))
    assert rows["stress_peak_v"] == 1.9
    assert rows["stress_varactor_v"] == 0.9
