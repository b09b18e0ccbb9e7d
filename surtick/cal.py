"""Command bench: tester procedure at 27 C and 1.8 V, then calibration at
-20, 27 and 85 C and at 1.62 and 1.98 V, all on the schematic's transistors.

The count at each condition is the controller's count, ring cycles over 32
clock periods, from the ring frequency of a run of the sensing path and the
clock frequency of a run of the oscillator at code 32. The two share no node
but the supplies, which are separate pins; the loop bench runs them
together. The code is the controller's own arithmetic (Icarus) on that
count, and the calibrated frequency is measured with the ring off, as it is
after done. Two more temperature sweeps move ibias to the ends of its
permitted change, 5% below and above its 27 C value at each end of the range.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from .clock import oscillator, sensor
from .design import DESIGN_SLOPE, controller_code, rtl_parameter
from .measure import worst_deviation_pct
from .spice import BIAS, Setup, SimulationError
from .tester import SearchError, count_search
from .trim import search

WORKERS = 3
BIAS_CHANGE = 0.05


class Condition(NamedTuple):
    temp: float
    vdd: float
    bias_step: int = 0

    @property
    def bias(self):
        return BIAS * (1 + BIAS_CHANGE * self.bias_step)

    @property
    def label(self):
        return f"{self.temp:g}C_{self.vdd:g}V" + {0: "", 1: "_bias_high", -1: "_bias_low"}[self.bias_step]


NOMINAL = Condition(27.0, 1.8)
COLD, HOT = Condition(-20.0, 1.8), Condition(85.0, 1.8)
LOW, HIGH = Condition(27.0, 1.62), Condition(27.0, 1.98)
RISING = (Condition(-20.0, 1.8, -1), Condition(85.0, 1.8, 1))
FALLING = (Condition(-20.0, 1.8, 1), Condition(85.0, 1.8, -1))
CONDITIONS = (NOMINAL, COLD, HOT, LOW, HIGH, *RISING, *FALLING)


def best_slope(raw, counts, count27, fine_step, scale):
    """Slope (LSB) whose calibrated error over temperature would be least at
    this corner, from the raw frequencies and a linear fine step."""
    wanted = {condition: (raw[NOMINAL] / raw[condition] - 1) / fine_step for condition in (COLD, HOT)}

    def worst(slope):
        return max(abs(wanted[condition] - slope / 256 * (counts[condition] - count27) * scale)
                   for condition in wanted)

    return min((step / 4 for step in range(-2048, 2048)), key=worst)


def calibrate(setup):
    with ThreadPoolExecutor(WORKERS) as pool:
        # the sensor runs need no trim, so they go alongside the trim search
        ring_runs = {condition: pool.submit(sensor, setup, f"sense_{condition.label}", condition.temp,
                                            condition.vdd, condition.bias) for condition in CONDITIONS}
        trim, nominal_hz, _ = search(setup)
        raw_runs = {condition: pool.submit(oscillator, setup, f"raw_{condition.label}", trim, 32, condition.temp,
                                           condition.vdd, condition.bias)
                    for condition in CONDITIONS if condition != NOMINAL}
        step_run = pool.submit(oscillator, setup, "fine_step", trim, 40, NOMINAL.temp, NOMINAL.vdd)
        rings = {condition: run.result() for condition, run in ring_runs.items()}
        raw = {condition: run.result() for condition, run in raw_runs.items()} | {NOMINAL: nominal_hz}

        counts = {condition: math.floor(32 * rings[condition] / raw[condition]) for condition in CONDITIONS}
        count27, band, _ = count_search(
            lambda estimate: controller_code(counts[NOMINAL], estimate, DESIGN_SLOPE, trim), DESIGN_SLOPE,
            setup.corner)
        codes = {condition: controller_code(counts[condition], count27, DESIGN_SLOPE, trim)
                 for condition in CONDITIONS}

        def calibrated(condition):
            if codes[condition] == 32:
                return raw[condition]
            return oscillator(setup, f"cal_{condition.label}", trim, codes[condition], condition.temp,
                              condition.vdd, condition.bias)

        final = dict(zip(CONDITIONS, pool.map(calibrated, CONDITIONS)))
        fine_step = (step_run.result() / nominal_hz - 1) / 8
    return trim, count27, band, counts, codes, raw, final, fine_step


def main():
    try:
        setup = Setup.from_environment()
        trim, count27, band, counts, codes, raw, final, fine_step = calibrate(setup)
    except (SimulationError, SearchError) as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        return 1

    for condition in CONDITIONS:
        print(f"{condition.label}: count {counts[condition]}, raw {raw[condition] / 1e6:.5f} MHz, "
              f"code {codes[condition]}, calibrated {final[condition] / 1e6:.5f} MHz", file=sys.stderr)
    scale = (rtl_parameter("N0") + trim) / (rtl_parameter("N0") + rtl_parameter("T0"))
    print(f"trim = {trim}")
    print(f"count27 = {count27}")
    print(f"count27_band = {band[1] - band[0] + 1}")
    print(f"count_cold = {counts[COLD]}")
    print(f"count_hot = {counts[HOT]}")
    print(f"code_cold = {codes[COLD]}")
    print(f"code_hot = {codes[HOT]}")
    print(f"code_low_supply = {codes[LOW]}")
    print(f"code_high_supply = {codes[HIGH]}")
    print(f"fine_step_pct = {fine_step * 100:.4f}")
    print(f"raw_cold_pct = {(raw[COLD] / raw[NOMINAL] - 1) * 100:.4f}")
    print(f"raw_hot_pct = {(raw[HOT] / raw[NOMINAL] - 1) * 100:.4f}")
    print(f"raw_drift_pct = {worst_deviation_pct([raw[COLD], raw[HOT]], raw[NOMINAL]):.4f}")
    print(f"best_slope = {best_slope(raw, counts, count27, fine_step, scale):.2f}")
    print(f"temp_drift_pct = {worst_deviation_pct([final[COLD], final[HOT]], final[NOMINAL]):.4f}")
    print(f"supply_drift_pct = {worst_deviation_pct([final[LOW], final[HIGH]], final[NOMINAL]):.4f}")
    print(f"bias_drift_pct = {worst_deviation_pct([final[condition] for condition in (*RISING, *FALLING)], final[NOMINAL]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
