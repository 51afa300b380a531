"""model/isf.py on a synthetic tank with known phase steps."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cases import generate  # noqa: E402
from model import isf  # noqa: E402
from waveform import MeasureError  # noqa: E402

F0 = 2.44e9
AMPLITUDE = 1.6
C_DIFF = 0.86e-12
CHARGE = isf.charge_for(C_DIFF, AMPLITUDE)


def stepped_tank(times, sensitivity, f=F0, amplitude=AMPLITUDE, step=2e-12, seed=5, drift=0.0):
    """A cos(w t + phi), where phi steps by sensitivity(x) at each time, x being the phase
    just before it. An ideal LC tank's sensitivity is -sin(x) times q / (C A). drift is a
    relative frequency offset that decays with 20 ns, as a settling oscillator's does."""
    t = generate.time_base(times[-1] + 4e-9, step, seed)
    omega = 2 * math.pi * f
    tau = 20e-9
    phase = omega * drift * tau * (1 - np.exp(-t / tau))
    phases, steps = [], []
    for centre in times:
        x = (omega * centre + phase[np.searchsorted(t, centre)]) % (2 * math.pi)
        steps.append(sensitivity(x))
        phases.append(x)
        phase[t >= centre] += steps[-1]
    return t, amplitude * np.cos(omega * t + phase), np.array(phases), np.array(steps)


def ideal(x):
    return -math.sin(x) * CHARGE / (C_DIFF * AMPLITUDE)


@pytest.fixture(scope="module")
def run():
    times = isf.centres(F0)
    return (times,) + stepped_tank(times, ideal)


def write_run(path, t, tank):
    generate.write_wrdata(str(path), t, {"vtank": tank, **generate.stress_nodes(t, tank)})
    return str(path)


def test_charge_gives_the_planned_step():
    assert CHARGE / (C_DIFF * AMPLITUDE) == pytest.approx(isf.PHASE_STEP_RAD)


def test_pulses_carry_the_charge():
    text = isf.pwl([1e-9, 2e-9], isf.pulse_current(CHARGE))
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    t, current = values[:, 0], values[:, 1]
    charge = np.sum(np.diff(t) * (current[1:] + current[:-1]) / 2)
    assert charge == pytest.approx(2 * CHARGE, rel=1e-6)


def test_phases_cover_the_cycle():
    times = isf.centres(F0)
    x = np.sort((2 * math.pi * F0 * times) % (2 * math.pi))
    gaps = np.diff(np.concatenate((x, [x[0] + 2 * math.pi])))
    assert gaps.max() < 2.5 * 2 * math.pi / len(times)


# Each step within 1 % of the greatest and each phase within 0.01 rad.
def test_steps_recovered(run):
    times, t, tank, phases, steps = run
    found_phases, found_steps = isf.phase_steps(t, tank, times)
    assert found_steps == pytest.approx(steps, abs=0.01 * isf.PHASE_STEP_RAD)
    wrapped = (found_phases - phases + math.pi) % (2 * math.pi) - math.pi
    assert np.abs(wrapped).max() < 0.01


def test_ideal_tank_fit(run, tmp_path):
    times, t, tank, _, _ = run
    h = isf.extract(write_run(tmp_path / "isf.txt", t, tank), times, CHARGE)
    q_max = C_DIFF * AMPLITUDE
    c = h.coefficients * q_max
    assert c[2] == pytest.approx(-1, abs=0.01)
    assert abs(c[0]) < 0.01 and abs(c[1]) < 0.01
    assert h.rms * q_max == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert h.residual < 0.01 * h.rms


def test_sign_and_scale(run, tmp_path):
    times, t, _, _, _ = run
    _, flipped, _, _ = stepped_tank(times, lambda x: -2 * ideal(x))
    h = isf.extract(write_run(tmp_path / "isf.txt", t, flipped), times, CHARGE)
    assert h.coefficients[2] * C_DIFF * AMPLITUDE == pytest.approx(2, abs=0.02)


def test_settling_frequency_is_taken_out(run):
    times = run[0]
    t, tank, phases, steps = stepped_tank(times, ideal, drift=3e-3)
    _, twin, _, _ = stepped_tank(times, lambda x: 0.0, drift=3e-3)
    found_phases, found_steps = isf.phase_steps(t, tank, times)
    _, reference = isf.phase_steps(t, twin, times)
    assert np.abs(found_steps - steps).max() > 0.02 * isf.PHASE_STEP_RAD
    assert found_steps - reference == pytest.approx(steps, abs=0.01 * isf.PHASE_STEP_RAD)


def test_cycle_nodes_follow_the_convention(run, tmp_path):
    times, t, tank, _, _ = run
    path = write_run(tmp_path / "isf.txt", t, tank)
    nodes = isf.cycle_nodes(path, times[0], [0, math.pi / 2, math.pi])
    assert nodes["vtank"] == pytest.approx([AMPLITUDE, 0, -AMPLITUDE], abs=0.01)
    assert nodes["tankp"] == pytest.approx(0.9 + nodes["vtank"] / 2)


def test_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        isf.extract(str(tmp_path / "isf.txt"), isf.centres(F0), CHARGE)


def test_garbled_run(run, tmp_path):
    times, t, tank, _, _ = run
    path = write_run(tmp_path / "isf.txt", t, tank)
    lines = open(path).read().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:20]
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        isf.extract(path, times, CHARGE)


def test_truncated_run(run, tmp_path):
    times, t, tank, _, _ = run
    keep = t < times[-1]
    with pytest.raises(MeasureError, match="before the last step"):
        isf.extract(write_run(tmp_path / "isf.txt", t[keep], tank[keep]), times, CHARGE)


def test_too_few_injections(run):
    times, t, tank, _, _ = run
    phases, steps = isf.phase_steps(t, tank, times)
    with pytest.raises(MeasureError, match="injections"):
        isf.fit(phases[:5], steps[:5] / CHARGE)
