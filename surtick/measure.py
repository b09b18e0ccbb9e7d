"""Frequency and duty cycle of a clock waveform written by ngspice's wrdata."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path


class MeasureError(ValueError):
    pass


@dataclass
class ClockFigures:
    frequency_hz: float
    duty: float
    periods_s: list
    first_rise_s: float


def read_waveform(path, column=1):
    """Time and one signal column from a wrdata file (pairs of time, value)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            if number == 1 and not times:
                continue
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(numbers) < 2 * column or len(numbers) % 2:
            raise MeasureError(f"{path}:{number}: expected time, value pairs with at least {column} signals")
        if any(math.isnan(value) or math.isinf(value) for value in numbers):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        times.append(numbers[2 * column - 2])
        values.append(numbers[2 * column - 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return times, values


def crossings(times, values, level, rising):
    """Interpolated times at which the signal crosses level in one direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def clock_figures(times, values, level, periods, start=0.0):
    """Mean frequency and duty over the last `periods` full periods after `start`.

    A period runs from one rising crossing to the next; duty is the share of
    it spent above level. A waveform with fewer full periods fails.
    """
    if periods < 1:
        raise MeasureError("at least one period must be measured")
    rises = [time for time in crossings(times, values, level, True) if time >= start]
    falls = [time for time in crossings(times, values, level, False) if time >= start]
    if len(rises) < periods + 1:
        raise MeasureError(f"waveform holds {max(len(rises) - 1, 0)} full periods after {start:g} s, {periods} needed")
    rises = rises[-(periods + 1):]
    spans = [later - earlier for earlier, later in zip(rises, rises[1:])]
    high = 0.0
    for earlier, later in zip(rises, rises[1:]):
        inside = [time for time in falls if earlier < time < later]
        if len(inside) != 1:
            raise MeasureError(f"period from {earlier:g} s has {len(inside)} falling edges, expected one")
        high += inside[0] - earlier
    total = rises[-1] - rises[0]
    return ClockFigures(periods / total, high / total, spans, rises[0])


def worst_deviation_pct(values, reference):
    """Largest |value / reference - 1| in percent, whatever the order of values."""
    if not values:
        raise MeasureError("no values to compare")
    if reference == 0 or any(math.isnan(value) for value in [reference, *values]):
        raise MeasureError("a value or the reference is not a usable number")
    return max(abs(value / reference - 1) for value in values) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description="frequency and duty of a clock in a wrdata file")
    parser.add_argument("file")
    parser.add_argument("--column", type=int, default=1, help="signal column, counting from 1")
    threshold = parser.add_mutually_exclusive_group(required=True)
    threshold.add_argument("--level", type=float, help="threshold in volts")
    threshold.add_argument("--vdd", type=float, help="supply in volts; the threshold is half of it")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--start", type=float, default=0.0, help="ignore edges before this time (s)")
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    arguments = parser.parse_args(argv)
    try:
        times, values = read_waveform(arguments.file, arguments.column)
        level = arguments.level if arguments.level is not None else arguments.vdd / 2
        figures = clock_figures(times, values, level, arguments.periods, arguments.start)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.prefix}freq_mhz = {figures.frequency_hz / 1e6:.6f}")
    print(f"{arguments.prefix}duty_pct = {figures.duty * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
