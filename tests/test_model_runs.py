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
from model.bench import core_pairs, pgate_core  # noqa: E402
from model.oscillator import read_oscillation  # noqa: E402
from model.spice import RunError  # noqa: E402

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
    for code in plan.core_codes:
        for amplitude in plan.core_amplitudes:
            for offset in plan.offsets:
                drive(runs.core(code, offset, 0.0, amplitude), CORE, amplitude)
            for pgate in plan.pgates:
                drive(runs.core(code, 0.0, pgate, amplitude), CORE + pgate * 1e-3, amplitude)
            for phase in plan.phases:
                drive(runs.core(code, 0.0, 0.0, amplitude, phase), CORE, amplitude,
                      third=plan.third, phase=phase)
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
    shape = (len(plan.core_codes), len(plan.offsets), len(plan.core_amplitudes))
    assert table["core"].shape == shape
    assert table["core_pgate"].shape == shape
    # the pfet runs carry 1 mS more conductance for each volt of shift
    shift = table["core_pgate"][0, -1, 0] - table["core_pgate"][0, 0, 0]
    assert shift.real == pytest.approx(1e-3 * (plan.pgates[-1] - plan.pgates[0]), rel=1e-3)
    assert table["bank_on"][0].imag / W == pytest.approx(52e-15, rel=1e-4)
    assert table["bank_off"][0].imag / W == pytest.approx(10e-15, rel=1e-4)


def test_linear_core_has_no_third_harmonic_cross_term(blocks):
    plan, runs = blocks
    i3, m1, m3 = third_harmonic(runs, plan.core_codes[0], 1.6, plan.phases)
    y3 = CORE.real + 3j * CORE.imag
    assert abs(i3) < 1e-9
    assert np.abs(m1).max() < 1e-9
    assert m3 == pytest.approx([y3, 1j * y3], rel=1e-4)


def test_missing_third_harmonic_run_fails(blocks):
    plan, runs = blocks
    path = runs.core(plan.core_codes[-1], 0.0, 0.0, plan.core_amplitudes[3], plan.phases[1])
    os.remove(path)
    with pytest.raises(MeasureError, match=os.path.basename(path)):
        read_blocks(runs, plan)


def test_missing_pfet_shift_run_fails(blocks):
    plan, runs = blocks
    path = runs.core(plan.core_codes[0], 0.0, plan.pgates[0], plan.core_amplitudes[-1])
    os.remove(path)
    with pytest.raises(MeasureError, match=os.path.basename(path)):
        read_blocks(runs, plan)


def test_plan_without_shifts_reads_the_nominal_core(tmp_path):
    plan = Plan(core_codes=(2, 6), shifts=(0.0,))
    table = read_blocks(block_set(tmp_path, plan), plan)
    assert table["core"].shape == (2, 1, len(plan.core_amplitudes))
    assert table["core"][1, 0, 2].real == pytest.approx(CORE.real, rel=1e-4)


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
    path = runs.core(plan.core_codes[0], plan.offsets[0], 0.0, plan.core_amplitudes[0])
    os.remove(path)
    result = bench(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert os.path.basename(path) in result.stderr


def test_bench_exits_on_garbled_file(blocks, tmp_path):
    plan, runs = blocks
    path = runs.core(plan.core_codes[-1], plan.offsets[-1], 0.0, plan.core_amplitudes[2])
    with open(path, "w") as handle:
        handle.write("time vd id\n0 1 2\n1e-12 nan 3\n2e-12 1 2\n")
    result = bench(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert os.path.basename(path) in result.stderr


# the core's pairs, as the schematic and an extraction name them

def test_core_pairs_of_the_schematic():
    pairs = core_pairs(os.path.join(ROOT, "netlist", "vco_core.sp"))
    assert pairs == {"nfet": ["XMN1", "XMN2"], "pfet": ["XMP1", "XMP2"]}


EXTRACTED = """* extracted
.subckt vco_core tankp tankn vbn en vdd vss
X0 vss gatep tankp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
X2 vdd tankn tankp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
X3 tankn gaten vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
X6 vss enb vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X7 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X8 tankn gatep sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
"""


def test_core_pairs_of_an_extraction(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert core_pairs(str(path)) == {"nfet": ["X0", "X3"], "pfet": ["X1", "X2"]}
    text = pgate_core(str(path))
    assert "X1 tankn pgatep vdd vdd" in text
    assert "X2 vdd pgaten tankp vdd" in text
    assert "X7 enb en vdd vdd" in text


def test_core_without_a_pfet_pair_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED.replace("pfet", "nfet"))
    with pytest.raises(RunError, match="pfet"):
        core_pairs(str(path))
