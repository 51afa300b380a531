"""The model's readers and the model bench on synthetic run files, good, missing and garbled."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.blocks import (F_DRIVE, MeasureError, Plan, Runs, drive_admittance,  # noqa: E402
                          read_blocks, third_harmonic)
from model.oscillator import read_oscillation  # noqa: E402

STEP = 5e-12
W = 2 * math.pi * F_DRIVE


def write_run(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


def drive(path, admittance, amplitude=1.6, current="id", extra=(), drift=0.0, third=0.0,
          phase=0.0):
    """A drive run of a linear block G + j w C, optionally with a third harmonic in the drive
    and a conductance drifting in time."""
    t = np.arange(0, 20 / F_DRIVE, STEP)
    conductance, capacitance = admittance.real, admittance.imag / W
    angle = W * t + 0.4
    v1 = amplitude * np.exp(1j * angle)
    v3 = third * amplitude * np.exp(1j * (3 * angle + np.radians(phase)))
    gain = conductance * (1 + drift * t / t[-1])
    i = (gain + 1j * W * capacitance) * v1 + (gain + 3j * W * capacitance) * v3
    columns = {"time": t, "vd": (v1 + v3).real, current: i.real}
    for name in extra:
        columns[name] = columns[current]
    write_run(path, columns)


CORE = -2e-3 + 1j * W * 90e-15


def block_set(folder, plan):
    """Every drive run and the .ac file of one corner, each block a plain capacitor."""
    runs = Runs(str(folder))
    for band in plan.code_bands.values():
        for amplitude in plan.core_amplitudes:
            for offset in plan.offsets:
                drive(runs.core(band, offset, amplitude), CORE, amplitude)
            for phase in plan.phases:
                drive(runs.core(band, 0.0, amplitude, phase), CORE, amplitude, third=plan.third,
                      phase=phase)
    for vtune in plan.vtune:
        for amplitude in plan.var_amplitudes:
            drive(runs.varactor(vtune, amplitude), 1j * W * (150e-15 - 50e-15 * vtune), amplitude)
    for band in (0, 7):
        for amplitude in plan.tank_amplitudes:
            drive(runs.tank(band, amplitude), 1j * W * (10e-15 + 6 * band * 1e-15) * 7,
                  amplitude, current="bank_id", extra=["buffer_id"])
    f = np.linspace(1.8e9, 9.6e9, 79)
    inductor = 1 / (7.7 + 2j * math.pi * f * 5e-9)
    write_run(runs.tank_ac(), {"frequency": f, "ind_re": inductor.real, "ind_im": inductor.imag,
                               "fixed_re": 0 * f, "fixed_im": 2 * math.pi * f * 430e-15})
    return runs


@pytest.fixture
def blocks(tmp_path):
    plan = Plan()
    return plan, block_set(tmp_path, plan)


def test_admittance_of_a_lossy_capacitor(tmp_path):
    path = tmp_path / "run.txt"
    drive(path, 1.5e-3 + 1j * W * 200e-15)
    y = drive_admittance(str(path), "id")
    assert y.real == pytest.approx(1.5e-3, rel=1e-4)
    assert y.imag / W == pytest.approx(200e-15, rel=1e-4)


def test_negative_conductance_keeps_its_sign(tmp_path):
    path = tmp_path / "run.txt"
    drive(path, -2e-3 + 1j * W * 80e-15)
    assert drive_admittance(str(path), "id").real == pytest.approx(-2e-3, rel=1e-4)


def test_unsettled_drive_run_fails(tmp_path):
    path = tmp_path / "run.txt"
    drive(path, 1e-3 + 1j * W * 200e-15, drift=0.2)
    with pytest.raises(MeasureError, match="run.txt"):
        drive_admittance(str(path), "id")


def test_complete_set_reads(blocks):
    plan, runs = blocks
    table = read_blocks(runs, plan)
    assert table["core"].shape == (len(plan.code_bands), len(plan.offsets),
                                   len(plan.core_amplitudes))
    assert table["bank_on"][0].imag / W == pytest.approx(52e-15, rel=1e-4)
    assert table["bank_off"][0].imag / W == pytest.approx(10e-15, rel=1e-4)


def test_linear_core_has_no_third_harmonic_cross_term(blocks):
    plan, runs = blocks
    i3, m1, m3 = third_harmonic(runs, 0, 1.6, plan.phases)
    y3 = CORE.real + 3j * CORE.imag
    assert abs(i3) < 1e-9
    assert np.abs(m1).max() < 1e-9
    assert m3 == pytest.approx([y3, 1j * y3], rel=1e-4)


def test_missing_third_harmonic_run_fails(blocks):
    plan, runs = blocks
    path = runs.core(5, 0.0, plan.core_amplitudes[3], plan.phases[1])
    os.remove(path)
    with pytest.raises(MeasureError, match=os.path.basename(path)):
        read_blocks(runs, plan)


def test_missing_block_run_fails(blocks):
    plan, runs = blocks
    path = runs.varactor(plan.vtune[3], plan.var_amplitudes[1])
    os.remove(path)
    with pytest.raises(MeasureError, match=os.path.basename(path)):
        read_blocks(runs, plan)


def test_garbled_block_run_fails(blocks):
    plan, runs = blocks
    path = runs.tank(7, plan.tank_amplitudes[-1])
    with open(path, "a") as handle:
        handle.write("1.0e-8 0.3 garbled\n")
    with pytest.raises(MeasureError, match=os.path.basename(path)):
        read_blocks(runs, plan)


def test_missing_ac_run_fails(blocks):
    plan, runs = blocks
    os.remove(runs.tank_ac())
    with pytest.raises(MeasureError, match="tank_ac.txt"):
        read_blocks(runs, plan)


def test_missing_oscillation_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="tune_b0_v0.txt"):
        read_oscillation(str(tmp_path / "tune_b0_v0.txt"))


def bench(folder):
    """The bench entry on an existing run folder, without simulating."""
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* placeholder\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py"), "--reuse"],
                          capture_output=True, text=True, cwd=ROOT, env=environment, timeout=120)


def test_bench_exits_on_missing_file(blocks, tmp_path):
    plan, runs = blocks
    path = runs.core(0, plan.offsets[0], plan.core_amplitudes[0])
    os.remove(path)
    result = bench(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert os.path.basename(path) in result.stderr


def test_bench_exits_on_garbled_file(blocks, tmp_path):
    plan, runs = blocks
    path = runs.core(5, plan.offsets[-1], plan.core_amplitudes[2])
    with open(path, "w") as handle:
        handle.write("time vd id\n0 1 2\n1e-12 nan 3\n2e-12 1 2\n")
    result = bench(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert os.path.basename(path) in result.stderr
