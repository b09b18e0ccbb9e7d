"""Figures of the whole-loop run (benches/loop.sp), from its wrdata file."""

import argparse
import sys
from pathlib import Path

from .measure import MeasureError, clock_figures, crossings, read_waveform
from .tester import TARGET_HZ

COLUMNS = {"clock": 1, "done": 2, "ring_en": 3, "ring": 4, "en_cal": 5, "sense_current": 6}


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


def figures(path, vdd):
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

    ring_stopped = all(value < level for value in signals["ring_en"][1][-10:])
    late_ring_edges = [time for time in crossings(*signals["ring"], level, True) if time > done_at + 0.2e-6]
    after = [time for time in clock_rises if time > done_at + 0.1e-6]
    running = len(after) >= 9

    result = {"done": int(ring_stopped and not late_ring_edges and running), "cal_periods": periods}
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
    arguments = parser.parse_args(argv)
    try:
        result = figures(Path(arguments.folder) / "loop.txt", arguments.vdd)
    except MeasureError as error:
        print(f"loop figures: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
