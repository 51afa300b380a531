import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
from wave import MeasureError, read_wrdata, settled_oscillation  # noqa: E402

F = 2.44e9
STEP = 2e-12


def sine(amplitude=1.6, frequency=F, stop=40e-9, decay=None):
    t = np.arange(0, stop, STEP)
    envelope = amplitude * (np.exp(-t / decay) if decay else 1.0)
    return t, envelope * np.sin(2 * np.pi * frequency * t + 0.3)


def write(path, t, *columns):
    np.savetxt(path, np.column_stack([c for v in columns for c in (t, v)]))


def run_chain(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "chain.py"), str(folder)],
                          capture_output=True, text=True)


def test_sine_recovered():
    t, v = sine()
    f, a = settled_oscillation(t, v)
    assert abs(f / F - 1) < 1e-3
    assert abs(a / 1.6 - 1) < 1e-2


def test_decaying_ring_fails():
    t, v = sine(decay=20e-9)
    with pytest.raises(MeasureError):
        settled_oscillation(t, v)


def test_small_envelope_fails():
    t, v = sine(amplitude=0.3)
    with pytest.raises(MeasureError):
        settled_oscillation(t, v)


def test_truncated_fails():
    t, v = sine(stop=5e-9)
    with pytest.raises(MeasureError):
        settled_oscillation(t, v)


def test_chain_ratio(tmp_path):
    t, v = sine()
    _, d = sine(amplitude=0.4, frequency=F / 2)
    write(tmp_path / "chain.txt", t, v, d)
    result = run_chain(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(figures["div_ratio"]) - 2) < 1e-3


def test_chain_missing_and_garbled(tmp_path):
    assert run_chain(tmp_path).returncode != 0
    (tmp_path / "chain.txt").write_text("0 1 0\nx y z w\n")
    assert run_chain(tmp_path).returncode != 0
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "chain.txt")
