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


def read_pins(path):
    """The corner's pins and the cal bench's expectations that the deck wrote."""
    names = {"trim", "count27", "code_low", "code_high", "freq27_mhz"}
    pins = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for line in lines:
        name, equals, value = line.partition(" = ")
        if name not in names or not equals or name in pins:
            raise MeasureError(f"{path}: unexpected line {line!r}")
        try:
            pins[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number") from None
    if set(pins) != names:
        raise MeasureError(f"{path}: missing {', '.join(sorted(names - set(pins)))}")
    return pins


def figures(path, vdd, pins):
    level = vdd / 2
    count27 = pins["count27"]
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
    # off the clamps, and within one of what the cal bench gives at this temperature and supply
    expected = 0 < code < 63 and pins["code_low"] - 1 <= code <= pins["code_high"] + 1

    result = {"cal_periods": periods, "count": count, "code": code}
    holds = False
    if running:
        clock = clock_figures(*signals["clock"], level, len(after) - 1, done_at + 0.1e-6)
        result["freq_error_pct"] = (clock.frequency_hz / TARGET_HZ - 1) * 100
        result["freq_mhz"] = clock.frequency_hz / 1e6
        result["freq_vs27_pct"] = (clock.frequency_hz / (pins["freq27_mhz"] * 1e6) - 1) * 100
        holds = abs(result["freq_vs27_pct"]) <= 1.0
    result["done"] = int(ring_stopped and not late_ring_edges and running and counted and expected and holds)
    quiet = done_at + 0.5e-6
    if quiet < end - 0.2e-6:
        current = average(*signals["sense_current"], quiet, end)
        result["sense_off_ua"] = -current * 1e6
    return result


def code_at(signals, time, level):
    """The code on the pins at a time, from the samples at or before it."""
    code = 0
    for bit in range(6):
        times, values = signals[f"code{bit}"]
        index = max(number for number, sample in enumerate(times) if sample <= time)
        code |= (values[index] > level) << bit
    return code


def tracking_figures(path, vdd, folder):
    """The first tracking recalibration after done: the code before and after
    it, whether done held, and every clock period, written to periods.txt."""
    level = vdd / 2
    signals = {name: read_waveform(path, column) for name, column in COLUMNS.items()}
    finished = crossings(*signals["done"], level, True)
    if not finished:
        raise MeasureError("done never rose")
    done_at = finished[0]
    starts = [time for time in crossings(*signals["ring_en"], level, True) if time > done_at]
    if not starts:
        raise MeasureError("no tracking recalibration started after done")
    stops = [time for time in crossings(*signals["ring_en"], level, False) if time > starts[0]]
    if not stops:
        raise MeasureError("the tracking recalibration did not finish within the run")
    end = signals["clock"][0][-1]
    if stops[0] + 0.3e-6 > end:
        raise MeasureError("the run ends too soon after the tracking recalibration")
    before = code_at(signals, starts[0], level)
    after = code_at(signals, end, level)
    dropped = crossings(*signals["done"], level, False)

    rises = crossings(*signals["clock"], level, True)
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    lines = [f"{earlier:.6e} {period:.6e}" for earlier, period in zip(rises, periods)]
    (folder / "periods.txt").write_text("start_s period_s\n" + "\n".join(lines) + "\n")
    settled = [period for start, period in zip(rises, periods) if start > done_at]
    steps = [abs(later / earlier - 1) * 100 for earlier, later in zip(settled, settled[1:])]
    return {"code_before": before, "code_after": after, "code_step": abs(after - before),
            "done_held": int(not any(time > done_at for time in dropped)),
            "track_start_us": starts[0] * 1e6, "track_end_us": stops[0] * 1e6,
            "period_step_pct": max(steps)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the whole-loop run")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--tracking", action="store_true", help="figures of the first tracking recalibration")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        if arguments.tracking:
            result = tracking_figures(folder / "loop.txt", arguments.vdd, folder)
        else:
            result = figures(folder / "loop.txt", arguments.vdd, read_pins(folder / "pins.txt"))
    except MeasureError as error:
        print(f"loop figures: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
