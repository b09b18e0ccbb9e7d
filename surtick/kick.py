"""Clock period deviation while the sensor is switched on and off (benches/kick.sp)."""

import argparse
import sys
from dataclasses import dataclass

from .measure import MeasureError, crossings, read_waveform

CLOCK_COLUMN = 1
RING_EN_COLUMN = 2
STEADY_PERIODS = 4
PERIODS_AFTER_FALL = 2


@dataclass
class Kick:
    deviation_pct: float
    steady_s: float
    worst_s: float
    worst_start_s: float


def ring_en_edges(times, values, level):
    """The single rise of ring_en and the single fall after it."""
    if values[0] >= level:
        raise MeasureError("ring_en starts high")
    rises = crossings(times, values, level, True)
    falls = crossings(times, values, level, False)
    if not rises:
        raise MeasureError("ring_en never rose")
    if len(rises) > 1 or len(falls) > 1:
        raise MeasureError(f"ring_en rose {len(rises)} and fell {len(falls)} times, expected once each")
    if not falls:
        raise MeasureError("ring_en never fell, so the run may have been cut short")
    return rises[0], falls[0]


def period_kick(clock_rises, start, end_after=None):
    """Largest deviation of a full clock period from the steady period before start.

    The steady period is the mean of the STEADY_PERIODS periods that end at the
    last clock rise before start. Every full period from the one ending at that
    rise to the end of the run is judged. With end_after, the run must hold
    PERIODS_AFTER_FALL full periods after that time.
    """
    before = [index for index, time in enumerate(clock_rises) if time <= start]
    if not before or before[-1] < STEADY_PERIODS:
        raise MeasureError(f"fewer than {STEADY_PERIODS} full clock periods before {start:g} s")
    last = before[-1]
    steady = (clock_rises[last] - clock_rises[last - STEADY_PERIODS]) / STEADY_PERIODS

    judged = clock_rises[last - 1:]
    if end_after is not None:
        after = [time for time in judged if time > end_after]
        if len(after) < PERIODS_AFTER_FALL + 1:
            raise MeasureError(f"fewer than {PERIODS_AFTER_FALL} full clock periods after {end_after:g} s")
    if len(judged) < 3:
        raise MeasureError(f"no full clock period after {start:g} s")

    periods = [(stop - begin, begin) for begin, stop in zip(judged, judged[1:])]
    worst, worst_start = max(periods, key=lambda period: abs(period[0] - steady))
    return Kick(abs(worst / steady - 1) * 100, steady, worst, worst_start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest clock period deviation while the sensor switches")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True, help="supply in volts; the threshold is half of it")
    parser.add_argument("--quiet-from", type=float, metavar="SECONDS",
                        help="judge from this time on a run with ring_en held low (the deck's own period noise)")
    arguments = parser.parse_args(argv)
    level = arguments.vdd / 2
    try:
        times, clock = read_waveform(arguments.file, CLOCK_COLUMN)
        ring_times, ring_en = read_waveform(arguments.file, RING_EN_COLUMN)
        clock_rises = crossings(times, clock, level, True)
        if arguments.quiet_from is None:
            switched_on, switched_off = ring_en_edges(ring_times, ring_en, level)
            kick = period_kick(clock_rises, switched_on, switched_off)
            edges = f"ring_en rose at {switched_on * 1e6:.4f} us and fell at {switched_off * 1e6:.4f} us"
        else:
            if max(ring_en) >= level:
                raise MeasureError("ring_en rose on a run that should hold it low")
            kick = period_kick(clock_rises, arguments.quiet_from)
            edges = f"ring_en held low, judged from {arguments.quiet_from * 1e6:.4f} us"
    except MeasureError as error:
        print(f"kick: {error}", file=sys.stderr)
        return 2
    print(f"period_deviation_pct = {kick.deviation_pct:.6g}")
    print(f"kick: {edges}", file=sys.stderr)
    print(f"kick: steady period {kick.steady_s * 1e9:.4f} ns", file=sys.stderr)
    print(f"kick: worst period {kick.worst_s * 1e9:.4f} ns, starting at {kick.worst_start_s * 1e6:.4f} us",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
