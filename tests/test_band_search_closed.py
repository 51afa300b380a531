"""The closed-loop band search command's target, deck and log reader, and the pin lookup."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench", "macro"))
sys.path.insert(0, os.path.join(ROOT, "bench", "logic"))
import band_search  # noqa: E402
import pins  # noqa: E402
from model import spice, table  # noqa: E402

COUNTS = """band_search start: at 0.125 us
band_search count: band 4, count 115, target 121, at 1.516 us
band_search count: band 2, count 120, target 121, at 2.891 us
band_search count: band 1, count 123, target 121, at 4.266 us
"""
END = "band_search end: done 1, error 0, band 2, bias 3, at 4.297 us\n"


def pins_text(band=2, bias=3, done=1, error=0, vdd=1.8):
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    levels.update({f"bias{bit}": (bias >> bit) & 1 for bit in range(3)})
    levels.update(done=done, error=error)
    lines = ["end_time_us = 4.36043"]
    lines += [f"pin_{pin} = {level * vdd:g}" for pin, level in levels.items()]
    return "\n".join(lines) + "\n"


def test_search_on_band_two_passes():
    figures = band_search.read_log(COUNTS + END + pins_text(), 1.8)
    assert figures["wrong_pins"] == 0
    assert figures["least_count"] == 115
    assert figures["search_time_us"] == pytest.approx(4.172)


def test_neighbour_band_counts_as_wrong():
    figures = band_search.read_log(COUNTS + END + pins_text(band=1), 1.8)
    assert figures["wrong_pins"] == 1


def test_search_out_of_time_is_a_miss():
    figures = band_search.read_log(COUNTS + pins_text(band=1, done=0), 1.8)
    assert figures["wrong_pins"] == 2
    assert figures["search_time_us"] == pytest.approx(4.23543)


def test_error_pin_counts_as_wrong():
    figures = band_search.read_log(COUNTS + END + pins_text(done=0, error=1), 1.8)
    assert figures["wrong_pins"] == 2


def test_missing_pin_fails():
    text = COUNTS + END + pins_text().replace("pin_bias2", "pin_other")
    with pytest.raises(spice.RunError, match="pin_bias2"):
        band_search.read_log(text, 1.8)


def test_no_count_fails():
    with pytest.raises(spice.RunError, match="no count"):
        band_search.read_log(END + pins_text(), 1.8)


def test_targets_keep_neighbours_two_counts_away():
    per_count_mhz = band_search.M * band_search.CLK_MHZ / band_search.WINDOW
    for corner in ("tt", "ss_cold", "ff_hot"):
        target, _ = band_search.target_for(corner)
        curve = table.read_include(os.path.join(table.TABLES, f"vco_{corner}.svh"))
        above = table.at(curve, band_search.BAND - 1, table.HOLD_V) / per_count_mhz
        below = table.at(curve, band_search.BAND + 1, table.HOLD_V) / per_count_mhz
        assert target >= 100
        assert int(above) >= target + 2
        assert int(below) + 1 <= target - 2


def test_unknown_corner_fails():
    with pytest.raises(spice.RunError, match="nokit_corner"):
        band_search.target_for("nokit_corner")


def test_deck_takes_the_corner_files(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(".subckt gotailless_vco a\n.ends\n")
    corner = spice.Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt",
                           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    band_search.write_deck(corner, "logic.vvp")
    deck = (tmp_path / "band_search.sp").read_text()
    assert f".include {netlist}" in deck
    assert "netlist/gotailless_vco.sp" not in deck
    assert 'sim_args=["logic.vvp"]' in deck
    assert "@" not in deck


def test_macro_carries_the_driven_pins():
    with open(os.path.join(ROOT, "netlist", "gotailless_vco.sp")) as handle:
        ports = pins.macro_ports(handle.read())
    assert set(pins.DRIVEN) <= set(ports)


def test_macro_without_a_pin_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt gotailless_vco vdd vss band0 band1\n+ band2 bias0 bias1 vtune\n.ends\n")
    assert pins.main(["pins.py", str(path)]) == 1
    path.write_text(".subckt gotailless_vco vdd vss band0 band1\n+ band2 bias0 bias1 bias2 vtune\n.ends\n")
    assert pins.main(["pins.py", str(path)]) == 0


STOP = """
13: condition met: stop  when v(finish_pin) > 0.9
doAnalyses: pause requested

tran simulation interrupted
"""


def test_the_expected_stop_is_no_failure():
    text = COUNTS + END + STOP + pins_text()
    assert band_search.check_log(text, 0) == text


def test_a_second_stop_or_an_error_fails():
    with pytest.raises(spice.RunError, match="2 stops"):
        band_search.check_log(COUNTS + STOP + STOP, 0)
    with pytest.raises(spice.RunError, match="(?i)timestep too small"):
        band_search.check_log(COUNTS + "doAnalyses: TRAN:  Timestep too small\n", 0)
    with pytest.raises(spice.RunError, match="exit status 1"):
        band_search.check_log(COUNTS + END, 1)
