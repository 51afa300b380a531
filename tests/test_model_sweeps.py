"""The model sweeps' oscillator reader and their tables over the corners."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import sweeps  # noqa: E402
from model.bench import write_csv  # noqa: E402
from waveform import MeasureError  # noqa: E402

F = 2.42e9


def oscillator_file(path, envelope):
    t = np.arange(0, 11e-9, 2e-12)
    vtank = envelope(t) * np.sin(2 * math.pi * F * t)
    np.savetxt(path, np.column_stack((t, vtank, np.full(len(t), 3.4e-3))),
               header="time vtank idd", comments="", fmt="%.9e")
    return str(path)


def test_settled_run_gives_frequency_amplitude_and_current(tmp_path):
    run, note = sweeps.transistor_run(oscillator_file(tmp_path / "osc_code_c3.txt",
                                                      lambda t: 1.7 + 0 * t))
    assert note == ""
    assert run[0] == pytest.approx(F, rel=1e-4)
    assert run[1] == pytest.approx(1.7, rel=1e-3)
    assert run[2] == pytest.approx(3.4e-3, rel=1e-6)


def test_dying_run_is_recorded_with_its_reason(tmp_path):
    run, note = sweeps.transistor_run(oscillator_file(tmp_path / "osc_code_c0.txt",
                                                      lambda t: 0.6 * np.exp(-t / 2e-9)))
    assert run is None
    assert note.startswith("transistors: ")


def test_missing_run_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="osc_code_c5.txt: missing"):
        sweeps.transistor_run(str(tmp_path / "osc_code_c5.txt"))


def codes_rows(corner):
    rows = []
    for code in range(8):
        balanced = code > 0 or corner != "ss_cold"
        rows.append({"corner": corner, "band": 3, "vtune_v": 0.85, "code": code,
                     "f_model_ghz": 2.42 if balanced else float("nan"),
                     "amp_model_vpk": 1.7 if balanced else float("nan"),
                     "f_transistor_ghz": 2.421, "amp_transistor_vpk": 1.69, "idd_ma": 3.4,
                     "error_pct": -0.04 if balanced else float("nan"),
                     "amp_error_pct": 0.6 if balanced else float("nan"),
                     "note": "" if balanced else "model: no balance"})
    return rows


def test_codes_table_marks_a_code_without_a_balance(tmp_path):
    folder = tmp_path / "model_codes"
    for corner in sweeps.CORNERS:
        (folder / corner).mkdir(parents=True)
        write_csv(str(folder / corner / sweeps.CODES_CSV), codes_rows(corner))
    lines = sweeps.codes_table(str(folder))
    rows = lines[3:27]
    assert [row.split()[0] for row in rows] == [c for c in sweeps.CORNERS for _ in range(8)]
    assert rows[8].split()[:4] == ["ss_cold", "0", "-", "2.42100"]
    assert lines[-1] == "ss_cold code 0: model: no balance"


def test_table_needs_every_corner(tmp_path):
    folder = tmp_path / "model_band"
    (folder / "tt").mkdir(parents=True)
    (folder / "tt" / sweeps.BAND_CSV).write_text("corner,f_ghz\ntt,2.44\n")
    with pytest.raises(MeasureError, match="ss_cold"):
        sweeps.band_table(str(folder))


def test_band_label():
    assert [sweeps.label(f) for f in sweeps.BAND_HZ] == ["2400p0", "2440p0", "2483p5"]


def test_unbalanced_core_says_which_side_wins():
    from test_model_tank import AMPLITUDES, F_DRIVE, core_admittance, ideal_model
    from model.tank import Block, ModelError

    for g0, words in ((-1.0e-3, "no oscillation"), (-8.0e-3, "amplitude above")):
        model = ideal_model(cores={(3, 0.0, 0.0): Block(AMPLITUDES, core_admittance(g0=g0),
                                                        F_DRIVE)})
        with pytest.raises(ModelError) as error:
            model.solve(sweeps.CODES_BAND, sweeps.CODES_VTUNE)
        assert words in sweeps.unbalanced(model, error.value)
