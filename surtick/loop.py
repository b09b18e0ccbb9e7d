"""Figures of the whole-loop run (benches/loop.sp), from its wrdata file."""

import argparse
import sys
from pathlib import Path

from .measure import MeasureError, clock_figures, crossings, read_waveform
from .tester import TARGET_HZ

COLUMNS = {"clock": 1, "done": 2, "ring_en": 3, "ring": 4, "en_cal": 5, "sense_current": 6,
           "code0": 7, "code1": 8, "code2": 9, "code3": 10, "code4": 11, "code5": 12}
SETTLE_PERIODS = 8
COUNT_PERIODS = 32


def average(times, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right > left:
            total += (values[index - 1] + values[index]) / 2 * (right - left)
    if stop <= start:
        raise MeasureError("averaging window is empty")
    return total / (stop - start)


def window_count(clock_rises, ring_rises, ring_enabled):
    """Ring edges that the controller counts: its window opens 8 clock periods
    after the edge that raised ring_en and lasts 32, and reaches the ring
    counter through two ring-clocked flops."""
    start_edges = [time for time in clock_rises if time <= ring_enabled]
    if not start_edges:
        raise MeasureError("ring_en rose before the first clock edge")
    first = clock_rises.index(start_edges[-1])
    if first + SETTLE_PERIODS + COUNT_PERIODS >= len(clock_rises):
        raise MeasureError("the run ended inside the count window")
    opens = clock_rises[first + SETTLE_PERIODS]
    closes = clock_rises[first + SETTLE_PERIODS + COUNT_PERIODS]
    return sum(1 for index in range(2, len(ring_rises)) if opens < ring_rises[index - 2] <= closes)


def figures(path, vdd, count27):
    level = vdd / 2
    signals = {name: read_waveform(path, column) for name, column in COLUMNS.items()}
    times = signals["clock"][0]
    end = times[-1]

    request = crossings(*signals["en_cal"], level, True)
    finished = crossings(*signals["done"], level, True)
    if not request:
        raise MeasureError("en_cal never rose")
    if not finished:
        return {"done": 0}
    done_at = finished[0]
    clock_rises = crossings(*signals["clock"], level, True)
    periods = sum(1 for time in clock_rises if request[0] < time <= done_at)

    ring_enabled = crossings(*signals["ring_en"], level, True)
    if not ring_enabled or ring_enabled[0] > done_at:
        raise MeasureError("done rose but ring_en never rose before it")
    ring_rises = crossings(*signals["ring"], level, True)
    count = window_count(clock_rises, ring_rises, ring_enabled[0])
    code = sum(1 << bit for bit in range(6) if signals[f"code{bit}"][1][-1] > level)

    ring_stopped = all(value < level for value in signals["ring_en"][1][-10:])
    late_ring_edges = [time for time in ring_rises if time > done_at + 0.2e-6]
    after = [time for time in clock_rises if time > done_at + 0.1e-6]
    running = len(after) >= 9
    counted = count > 0 and 2 * count >= count27

    result = {"done": int(ring_stopped and not late_ring_edges and running and counted),
              "cal_periods": periods, "count": count, "code": code}
    if running:
        clock = clock_figures(*signals["clock"], level, len(after) - 1, done_at + 0.1e-6)
        result["freq_error_pct"] = (clock.frequency_hz / TARGET_HZ - 1) * 100
        result["freq_mhz"] = clock.frequency_hz / 1e6
    quiet = done_at + 0.5e-6
    if quiet < end - 0.2e-6:
        current = average(*signals["sense_current"], quiet, end)
        result["sense_off_ua"] = -current * 1e6
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the whole-loop run")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--count27", type=int, required=True, help="stored count on the controller's pins")
    arguments = parser.parse_args(argv)
    try:
        result = figures(Path(arguments.folder) / "loop.txt", arguments.vdd, arguments.count27)
    except MeasureError as error:
        print(f"loop figures: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
