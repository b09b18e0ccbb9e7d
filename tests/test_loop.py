import re
from pathlib import Path

import pytest

from surtick.design import DESIGN_SLOPE, rtl_parameter
from surtick.loop import read_pins, window_count
from surtick.measure import MeasureError


def edges(period, count, first=0.0):
    return [first + period * index for index in range(count)]


def test_window_count_known_answer():
    clock = edges(125e-9, 60)
    # ring at 10 ns, enabled just after the clock edge at index 2
    ring = edges(10e-9, 700, first=0.3e-9)
    count = window_count(clock, ring, clock[2] + 1e-9)
    # 32 clock periods of 125 ns hold 400 ring periods
    assert count == 400


def test_window_count_ring_dead():
    clock = edges(125e-9, 60)
    assert window_count(clock, [], clock[2] + 1e-9) == 0


def test_window_count_run_too_short():
    clock = edges(125e-9, 30)
    with pytest.raises(MeasureError):
        window_count(clock, edges(10e-9, 300), clock[2] + 1e-9)


def test_window_count_ring_enabled_before_clock():
    clock = edges(125e-9, 60, first=100e-9)
    with pytest.raises(MeasureError):
        window_count(clock, edges(10e-9, 700), 50e-9)


def deck_parameter(deck, name):
    return re.search(rf"^\.param .*?\b{name}=(\{{[^}}]*\}}|\d+)", deck, re.M)[1]


def test_loop_pins_match_the_design():
    # the locked rows run the single slope with tracking off, and the tt trim is T0
    root = Path(__file__).resolve().parent.parent
    deck = (root / "benches" / "loop.sp").read_text()
    assert int(deck_parameter(deck, "slope_code")) == DESIGN_SLOPE
    assert int(deck_parameter(deck, "slope_hot_code")) == DESIGN_SLOPE
    assert int(deck_parameter(deck, "track_code")) == 0
    trims = re.findall(r"\d+", deck_parameter(deck, "trim_code"))
    assert int(trims[-1]) == rtl_parameter("T0")


def write_pins(folder, text):
    path = folder / "pins.txt"
    path.write_text(text)
    return path


def test_read_pins_known_answer(tmp_path):
    path = write_pins(tmp_path, "trim = 153\ncount27 = 255\ncode_low = 16\ncode_high = 17\nfreq27_mhz = 8.0097\n")
    assert read_pins(path) == {"trim": 153, "count27": 255, "code_low": 16, "code_high": 17, "freq27_mhz": 8.0097}


def test_read_pins_missing_line(tmp_path):
    path = write_pins(tmp_path, "trim = 153\ncount27 = 255\ncode_low = 16\ncode_high = 17\n")
    with pytest.raises(MeasureError):
        read_pins(path)


def test_read_pins_garbled(tmp_path):
    path = write_pins(tmp_path, "trim = 153\ncount27 = x\ncode_low = 16\ncode_high = 17\nfreq27_mhz = 8\n")
    with pytest.raises(MeasureError):
        read_pins(path)


def test_read_pins_no_file(tmp_path):
    with pytest.raises(MeasureError):
        read_pins(tmp_path / "pins.txt")
