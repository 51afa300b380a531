"""Band search closed on the macro: the logic under d_cosim in ngspice, one run at the corner."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from model import spice, table  # noqa: E402

DECK = os.path.join(ROOT, "bench", "macro", "band_search.sp")
SOURCES = [os.path.join(ROOT, "rtl", "vco_band_search.sv"),
           os.path.join(ROOT, "bench", "macro", "band_search_top.sv")]

# CML divide-by-2 and the bench's divide-by-9
M = 18
CLK_MHZ = 32.0
# At least 102 counts at every band the search tries, and band 2's neighbours 2.4 counts or more away
WINDOW = 26
BAND = 2
CODE = 3
STOP = "6u"

COUNT = re.compile(r"^band_search count: band (\d+), count (\d+), target (\d+), at ([\d.]+) us$",
                   re.MULTILINE)
START = re.compile(r"^band_search start: at ([\d.]+) us$", re.MULTILINE)
END = re.compile(r"^band_search end: done (\d), error (\d), band (\d), bias (\d), at ([\d.]+) us$",
                 re.MULTILINE)
ECHO = re.compile(r"^(end_time_us|pin_\w+) = ([-+\d.eE]+)$", re.MULTILINE)
# the stop two cycles after the search ends, which ngspice logs as an interrupted analysis
STOPPED = re.compile(r"^\d+: condition met: stop +when v\(finish_pin\) > 0\.9\s*\n+"
                     r"doAnalyses: pause requested\s*\n+tran simulation interrupted\s*$",
                     re.MULTILINE)
PINS = ("band0", "band1", "band2", "bias0", "bias1", "bias2", "done", "error")


def target_for(corner_name):
    """fb edges in one window at the band's 0.85 V frequency in the model's table."""
    path = os.path.join(table.TABLES, f"vco_{corner_name}.svh")
    if not os.path.isfile(path):
        raise spice.RunError(f"no model table for corner {corner_name} ({path})")
    curve = table.read_include(path)
    f_mhz = table.at(curve, BAND, table.HOLD_V)
    return round(f_mhz * WINDOW / (M * CLK_MHZ)), f_mhz


def write_deck(corner, vvp):
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    edits = [
        (r"^\.include \.\./\.\./netlist/gotailless_vco\.sp\n", ""),
        (r"^\.include \.\./\.\./netlist/vco_inductor\.sp$",
         f".include {os.path.join(ROOT, 'netlist', 'vco_inductor.sp')}"),
        (r"^\.include \.\./cml_div2\.sp$", f".include {spice.DIVIDER}"),
        (r"@VVP@", vvp),
        (r"@STOP@", STOP),
    ]
    for pattern, replacement in edits:
        body, count = re.subn(pattern, replacement, body, flags=re.MULTILINE)
        if count != 1:
            raise spice.RunError(f"band_search.sp: {pattern} found {count} times, once expected")
    with open(os.path.join(corner.folder, "band_search.sp"), "w") as handle:
        handle.write("\n".join([title, f".include {corner.header}", f".include {corner.netlist}",
                                body]))
    return "band_search"


def compile_logic(corner, target):
    vvp = os.path.join(corner.folder, "band_search.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", f"-DTARGET={target}",
               f"-DWINDOW={WINDOW}", "-o", vvp] + SOURCES
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.RunError(f"iverilog failed: {result.stdout}{result.stderr}")
    return vvp


def read_log(text, vdd):
    """Figures of one run from its log: the pins at the end, and the logic's own lines."""
    echoes = dict(ECHO.findall(text))
    missing = [name for name in ("end_time_us",) + tuple(f"pin_{pin}" for pin in PINS)
               if name not in echoes]
    if missing:
        raise spice.RunError(f"no {', '.join(missing)} in the log")
    high = {pin: float(echoes[f"pin_{pin}"]) > vdd / 2 for pin in PINS}
    pin_band = high["band0"] + 2 * high["band1"] + 4 * high["band2"]
    pin_bias = high["bias0"] + 2 * high["bias1"] + 4 * high["bias2"]
    counts = [int(count) for _, count, _, _ in COUNT.findall(text)]
    if not counts:
        raise spice.RunError("no count from the logic")

    # with no end line the search ran out of time, and the pins say so
    ends = END.findall(text)
    if len(ends) > 1:
        raise spice.RunError(f"{len(ends)} end lines from the logic, one expected")
    starts = START.findall(text)
    if len(starts) != 1:
        raise spice.RunError(f"{len(starts)} start lines from the logic, one expected")
    end_time = float(echoes["end_time_us"])
    took = (float(ends[0][4]) if ends else end_time) - float(starts[0])
    return {
        "done": int(high["done"]),
        "error": int(high["error"]),
        "band": pin_band,
        "bias": pin_bias,
        "wrong_pins": (int(pin_band != BAND) + int(pin_bias != CODE) + int(not high["done"])
                       + int(high["error"])),
        "search_time_us": took,
        "end_time_us": end_time,
        "counts": len(counts),
        "least_count": min(counts),
    }


def check_log(text, status, log="the log"):
    """Any failure in the log but the one expected stop raises RunError."""
    rest, stops = STOPPED.subn("", text)
    failure = spice.FAILURES.search(rest)
    if status != 0 or failure or stops > 1:
        reason = failure.group(0).strip() if failure else f"exit status {status}, {stops} stops"
        raise spice.RunError(f"band_search.sp: {reason} (see {log})")
    return text


def main():
    try:
        corner = spice.Corner()
        target, f_mhz = target_for(corner.name)
        vvp = compile_logic(corner, target)
        name = write_deck(corner, vvp)
        text = spice.run(corner, name, check=check_log)
        figures = read_log(text, corner.vdd)
    except (spice.RunError, table.TableError, OSError) as problem:
        print(f"band_search: {problem}", file=sys.stderr)
        return 1

    for line in COUNT.findall(text):
        print("count at band {}: {} (target {}, {} us)".format(*line))
    print(f"band {BAND} at 0.85 V in the model: {f_mhz:.1f} MHz, target {target} in {WINDOW} cycles")
    for key, value in figures.items():
        print(f"{key} = {value:g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
