"""Shared helpers for the measurement tests."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "measure")

# the scripts import waveform and stress from their own folder, and so do the tests
sys.path.insert(0, MEASURE)

# one BLAS thread a process, since the machine is shared with simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")


def run_script(name, folder=None, env=None):
    """Run measure/NAME.py the way signoff does. Returns exit code, figures and stderr."""
    command = [sys.executable, os.path.join(MEASURE, f"{name}.py")]
    if folder is not None:
        command.append(str(folder))
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    environment.update(env or {})
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                            env=environment, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture
def script():
    return run_script


@pytest.fixture
def linked():
    """A folder holding links to every run file of another but those left out."""
    def link(runs, folder, leave_out=()):
        for path in runs.iterdir():
            if path.name not in leave_out:
                (folder / path.name).symlink_to(path)
        return folder
    return link
