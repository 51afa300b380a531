"""Peak voltage across any two terminals of each device, by block."""
import os

import numpy as np

from waveform import MeasureError

# block, device, terminals (d, g, s, b)
DEVICES = [
    ("core", "MP1", ("tankp", "tankn", "vdd", "vdd")),
    ("core", "MP2", ("tankn", "tankp", "vdd", "vdd")),
    ("core", "MN1", ("tankp", "core_gatep", "0", "0")),
    ("core", "MN2", ("tankn", "core_gaten", "0", "0")),
    ("varactor", "MVP", ("vtune", "var_gatep", "vtune", "vtune")),
    ("varactor", "MVN", ("vtune", "var_gaten", "vtune", "vtune")),
    ("bank", "MS0", ("bank_a0", "bank_bit0", "bank_b0", "0")),
    ("bank", "MS3", ("bank_a3", "bank_bit3", "bank_b3", "0")),
    ("buffer", "MBP", ("outn", "buf_gatep", "0", "0")),
    ("buffer", "MBN", ("outp", "buf_gaten", "0", "0")),
]
BLOCKS = ("core", "varactor", "bank", "buffer")

# vdd is read when the bench wrote it, else taken from the corner
NODES = sorted({node for _, _, terminals in DEVICES for node in terminals} - {"0", "vdd"})
OPTIONAL = ("vdd",)


def supply(columns, t):
    if "vdd" in columns:
        return columns["vdd"]
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("no vdd vector and SIGNOFF_VDD is not set")
    try:
        return np.full_like(t, float(value))
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD={value!r} is not a number")


def peaks(t, columns):
    """Greatest terminal-to-terminal voltage of each block over the record."""
    nodes = dict(columns, vdd=supply(columns, t))
    nodes["0"] = np.zeros_like(t)
    result = dict.fromkeys(BLOCKS, 0.0)
    for block, _, terminals in DEVICES:
        stack = np.array([nodes[name] for name in terminals])
        # the widest pair at each instant is the highest terminal against the lowest
        across = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
        result[block] = max(result[block], across)
    return result


def combine(runs):
    """Worst of each block over several runs."""
    return {block: max(run[block] for run in runs) for block in BLOCKS}


def figures(worst):
    rows = [(f"stress_{block}_v", worst[block]) for block in BLOCKS]
    rows.append(("stress_peak_v", max(worst.values())))
    return rows
