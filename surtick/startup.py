"""Command bench: time from en rising to the end of the first full clock
period, from power-up and after en drops late in phase 1 and comes back."""

import sys

from .clock import expected_period
from .design import rtl_parameter
from .measure import MeasureError, crossings, read_waveform
from .spice import Setup, SimulationError, run, top_body

EN_AT = 100e-9
OFF_TIME = 50e-9
# a start within 0.35 us shows four edges in the short run; a slower one is
# run again for as long as the 2 us row needs
SHORT_START = 0.35e-6
LONG_START = 2.1e-6


def first_period(wave_file, level, since):
    """Second rising clock edge after `since`, less `since`; needs two more
    edges after it to show that the clock runs on."""
    times, clock = read_waveform(wave_file)
    rises = [time for time in crossings(times, clock, level, True) if time > since]
    if len(rises) < 4:
        raise MeasureError(f"{wave_file}: {len(rises)} rising clock edges after {since * 1e6:.3f} us, 4 needed")
    return rises[1] - since, times, clock


def started(setup, name, body, since, trim):
    """Run until four clock edges after `since` are expected, then longer if
    they are not there. Returns (first period, times, clock)."""
    level = setup.vdd / 2
    for allowance in (SHORT_START, LONG_START):
        stop = since + allowance + 3.5 * expected_period(trim)
        waves = run(setup, name, body, setup.temp, setup.vdd, f"{stop:.3e}", ["v(clk_out)"], "0.5n")
        try:
            return first_period(waves, level, since)
        except MeasureError:
            if allowance == LONG_START:
                raise


def main():
    try:
        setup = Setup.from_environment()
        trim = rtl_parameter("T0")
        level = setup.vdd / 2
        edge = 0.5e-9

        power_up, times, clock = started(setup, "power_up", top_body(trim, 32, en_at=EN_AT), EN_AT + edge, trim)

        # phase 1 is clk_out low; drop en at 90% of the third one
        falls = crossings(times, clock, level, False)
        rises = crossings(times, clock, level, True)
        if len(falls) < 3:
            raise MeasureError("power_up: fewer than three phase 1 intervals")
        start = falls[2]
        end = min(time for time in rises if time > start)
        drop = start + 0.9 * (end - start)
        back = drop + OFF_TIME
        body = top_body(trim, 32, en_at=EN_AT, en_drop=drop, en_back=back)
        again, _, _ = started(setup, "re_enable", body, back + edge, trim)
    except (SimulationError, MeasureError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        return 1
    print(f"power_up_us = {power_up * 1e6:.4f}")
    print(f"re_enable_us = {again * 1e6:.4f}")
    print(f"first_period_us = {max(power_up, again) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
