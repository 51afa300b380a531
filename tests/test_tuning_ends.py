"""measure/tuning_ends.py: margin of the two tuning range ends, and the corner table."""
import subprocess
import sys

import pytest

from cases import generate
from conftest import MEASURE, ROOT

WINDOW = 11e-9
STEP = 8e-12


def write_end(folder, end, f, amplitude=1.4, seed=1):
    t = generate.time_base(WINDOW, STEP, seed=seed)
    generate.write_wrdata(str(folder / f"tuning_ends_{end}.txt"), t,
                          {"vtank": generate.sine(t, f, amplitude),
                           "vout": generate.sine(t, f, 0.8, 1.0)})


def write_run(folder, f_low, f_high):
    folder.mkdir(parents=True, exist_ok=True)
    write_end(folder, "low", f_low, seed=1)
    write_end(folder, "high", f_high, seed=2)
    return folder


# the margin takes the nearer end

@pytest.mark.parametrize("f_low, f_high, margin", [
    (2.20e9, 2.66e9, 140.0),
    (2.30e9, 2.66e9, 60.0),
    (2.20e9, 2.55e9, 30.0),
    (2.40e9, 2.66e9, -40.0),
    (2.20e9, 2.50e9, -20.0),
])
def test_margin(script, tmp_path, f_low, f_high, margin):
    code, result, error = script("tuning_ends", write_run(tmp_path, f_low, f_high))
    assert code == 0, error
    assert result["f_low_ghz"] == pytest.approx(f_low / 1e9, rel=1e-4)
    assert result["f_high_ghz"] == pytest.approx(f_high / 1e9, rel=1e-4)
    assert result["ends_margin_mhz"] == pytest.approx(margin, abs=0.5)


def test_missing_end_fails(script, tmp_path):
    write_end(tmp_path, "low", 2.2e9)
    code, result, error = script("tuning_ends", tmp_path)
    assert code != 0 and not result
    assert "tuning_ends_high.txt: missing" in error


def test_dead_tank_fails(script, tmp_path):
    """A tank that died after the kick gives no frequency, rather than the ring's."""
    write_run(tmp_path, 2.2e9, 2.66e9)
    t = generate.time_base(WINDOW, STEP, seed=3)
    generate.write_wrdata(str(tmp_path / "tuning_ends_low.txt"), t,
                          {"vtank": generate.decaying_ring(t, 2e-9, f=2.2e9)})
    code, result, error = script("tuning_ends", tmp_path)
    assert code != 0 and not result
    assert "tuning_ends_low.txt" in error


# corner table from the runs' post.log

def post_log(folder, f_low, f_high, margin):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        f"f_low_ghz = {f_low}\nf_high_ghz = {f_high}\nends_margin_mhz = {margin}\n")


def run_table(folder):
    command = [sys.executable, f"{MEASURE}/tuning_ends.py", "table", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=60)


def test_table(tmp_path):
    post_log(tmp_path / "ff_cold_1v89", 2.25, 2.70, 110.0)
    post_log(tmp_path / "ss_cold_rc_low", 2.10, 2.55, 30.0)
    result = run_table(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[2] == "| ff_cold_1v89 | 2.2500 | 2.7000 | 110.0 |"
    assert lines[3] == "| ss_cold_rc_low | 2.1000 | 2.5500 | 30.0 |"


def test_table_run_without_figures_fails(tmp_path):
    post_log(tmp_path / "ff_cold_1v89", 2.25, 2.70, 110.0)
    (tmp_path / "ss_hot_1v71").mkdir()
    result = run_table(tmp_path)
    assert result.returncode != 0
    assert "| ss_hot_1v71 | no figures | | |" in result.stdout
    assert "ss_hot_1v71" in result.stderr


def test_table_empty_folder_fails(tmp_path):
    result = run_table(tmp_path)
    assert result.returncode != 0
