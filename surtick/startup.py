"""Command bench: time from en rising to the end of the first full clock
period, from power-up and after en drops late in phase 1 and comes back."""

import sys

from .design import rtl_parameter
from .measure import MeasureError, crossings, read_waveform
from .spice import Setup, SimulationError, run, top_body

EN_AT = 100e-9
OFF_TIME = 50e-9
RUN = 2.6e-6


def first_period(wave_file, level, since):
    """Second rising clock edge after `since`, less `since`; needs two more
    edges after it to show that the clock runs on."""
    times, clock = read_waveform(wave_file)
    rises = [time for time in crossings(times, clock, level, True) if time > since]
    if len(rises) < 4:
        raise MeasureError(f"{wave_file}: {len(rises)} rising clock edges after {since * 1e6:.3f} us, 4 needed")
    return rises[1] - since, times, clock


def main():
    try:
        setup = Setup.from_environment()
        trim = rtl_parameter("T0")
        level = setup.vdd / 2
        edge = 0.5e-9

        waves = run(setup, "power_up", top_body(trim, 32, en_at=EN_AT), setup.temp, setup.vdd, f"{RUN:.3e}",
                       ["v(clk_out)"], "0.5n")
        power_up, times, clock = first_period(waves, level, EN_AT + edge)

        # phase 1 is clk_out low; drop en at 90% of the third one
        falls = crossings(times, clock, level, False)
        rises = crossings(times, clock, level, True)
        if len(falls) < 3:
            raise MeasureError(f"{waves}: fewer than three phase 1 intervals")
        start = falls[2]
        end = min(time for time in rises if time > start)
        drop = start + 0.9 * (end - start)
        back = drop + OFF_TIME
        body = top_body(trim, 32, en_at=EN_AT, en_drop=drop, en_back=back)
        waves = run(setup, "re_enable", body, setup.temp, setup.vdd, f"{back + RUN:.3e}", ["v(clk_out)"], "0.5n")
        again, _, _ = first_period(waves, level, back + edge)
    except (SimulationError, MeasureError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        return 1
    print(f"power_up_us = {power_up * 1e6:.4f}")
    print(f"re_enable_us = {again * 1e6:.4f}")
    print(f"first_period_us = {max(power_up, again) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
