"""Command bench: the coarse trim search at 27 C and 1.8 V with the fine code at 32."""

import sys

from .clock import oscillator
from .design import rtl_parameter
from .spice import Setup, SimulationError
from .tester import TARGET_HZ, SearchError, trim_search


def search(setup):
    n0 = rtl_parameter("N0")
    first = {}

    # after the first run the corner's period is known, so later runs are sized from it
    def frequency_at(trim):
        period = None
        if first:
            (base, frequency), = first.items()
            period = 1.15 / frequency * (n0 + trim) / (n0 + base)
        result = oscillator(setup, f"trim_{trim}", trim, 32, setup.temp, setup.vdd, period=period)
        if not first:
            first[trim] = result
        return result

    return trim_search(frequency_at, setup.corner, first=rtl_parameter("T0"))


def main():
    try:
        setup = Setup.from_environment()
        trim, frequency, measured = search(setup)
    except (SimulationError, SearchError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    for code, value in measured.items():
        print(f"trim {code}: {value / 1e6:.5f} MHz", file=sys.stderr)
    print(f"code = {trim}")
    print(f"freq_mhz = {frequency / 1e6:.6f}")
    print(f"error_pct = {(frequency / TARGET_HZ - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
