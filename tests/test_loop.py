import re
from pathlib import Path

import pytest

from surtick.design import DESIGN_SLOPE
from surtick.loop import window_count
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


def test_loop_pins_match_the_design():
    # the deck ties slope and count27 off by hand, and the post reads count27 from the configuration
    root = Path(__file__).resolve().parent.parent
    deck = (root / "benches" / "loop.sp").read_text()
    pins = re.search(r"^actrl \[(.*?)\]", deck, re.M | re.S)[1].replace("+", " ").split()
    levels = "".join("1" if pin == "d_high" else "0" for pin in pins[12:34])
    assert len(levels) == 22
    assert int(levels[:10], 2) == DESIGN_SLOPE
    configured = re.search(r"--count27 (\d+)", (root / "signoff" / "surtick.toml").read_text())
    assert int(levels[10:], 2) == int(configured[1])
