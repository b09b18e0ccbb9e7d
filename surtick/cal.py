"""Command bench: tester procedure at 27 C and 1.8 V, then calibration at
-20, 27 and 85 C and at 1.62 and 1.98 V, all on the schematic's transistors.

The count at each condition is the controller's count, ring cycles over 32
clock periods, from the ring frequency of a run of the sensing path and the
clock frequency of a run of the oscillator at code 32. The two share no node
but the supplies, which are separate pins; the loop bench runs them
together. The code is the controller's own arithmetic (Icarus) on that
count, and the calibrated frequency is measured with the ring off, as it is
after done.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

from .clock import oscillator, sensor
from .design import DESIGN_SLOPE, controller_code, rtl_parameter
from .measure import worst_deviation_pct
from .spice import Setup, SimulationError
from .tester import SearchError, count_search
from .trim import search

NOMINAL = (27.0, 1.8)
TEMPERATURES = (-20.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)
WORKERS = 3


def label(condition):
    return f"{condition[0]:g}C_{condition[1]:g}V"


def best_slope(raw, counts, count27, fine_step, scale):
    """Slope (LSB) whose calibrated error over temperature would be least at
    this corner, from the raw frequencies and a linear fine step."""
    nominal = raw[NOMINAL]
    wanted = {condition: (nominal / raw[condition] - 1) / fine_step
              for condition in raw if condition[1] == NOMINAL[1] and condition != NOMINAL}

    def worst(slope):
        return max(abs(wanted[condition] - slope / 256 * (counts[condition] - count27) * scale)
                   for condition in wanted)

    return min((step / 4 for step in range(-2048, 2048)), key=worst)


def main():
    try:
        setup = Setup.from_environment()
        conditions = sorted({(temp, NOMINAL[1]) for temp in TEMPERATURES} | {(NOMINAL[0], vdd) for vdd in SUPPLIES})

        with ThreadPoolExecutor(WORKERS) as pool:
            # the sensor runs need no trim, so they go alongside the trim search
            ring_runs = {condition: pool.submit(sensor, setup, f"sense_{label(condition)}", *condition)
                         for condition in conditions}
            trim, nominal_hz, _ = search(setup)
            raw_runs = {condition: pool.submit(oscillator, setup, f"raw_{label(condition)}", trim, 32, *condition)
                        for condition in conditions if condition != NOMINAL}
            step_run = pool.submit(oscillator, setup, "fine_step", trim, 40, *NOMINAL)
            rings = {condition: run.result() for condition, run in ring_runs.items()}
            raw = {condition: run.result() for condition, run in raw_runs.items()} | {NOMINAL: nominal_hz}

            counts = {condition: math.floor(32 * rings[condition] / raw[condition]) for condition in conditions}
            count27, band, calls = count_search(
                lambda estimate: controller_code(counts[NOMINAL], estimate, DESIGN_SLOPE, trim), DESIGN_SLOPE,
                setup.corner)
            codes = {condition: controller_code(counts[condition], count27, DESIGN_SLOPE, trim)
                     for condition in conditions}

            def calibrated(condition):
                if codes[condition] == 32:
                    return raw[condition]
                return oscillator(setup, f"cal_{label(condition)}", trim, codes[condition], *condition)

            final = dict(zip(conditions, pool.map(calibrated, conditions)))
            fine_step = (step_run.result() / nominal_hz - 1) / 8
    except (SimulationError, SearchError) as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        return 1

    scale = (rtl_parameter("N0") + trim) / (rtl_parameter("N0") + rtl_parameter("T0"))
    hot, cold = (85.0, NOMINAL[1]), (-20.0, NOMINAL[1])
    for condition in conditions:
        print(f"{label(condition)}: count {counts[condition]}, raw {raw[condition] / 1e6:.5f} MHz, "
              f"code {codes[condition]}, calibrated {final[condition] / 1e6:.5f} MHz", file=sys.stderr)
    print(f"trim = {trim}")
    print(f"count27 = {count27}")
    print(f"count27_band = {band[1] - band[0] + 1}")
    print(f"count_cold = {counts[cold]}")
    print(f"count_hot = {counts[hot]}")
    print(f"code_cold = {codes[cold]}")
    print(f"code_hot = {codes[hot]}")
    print(f"code_low_supply = {codes[(NOMINAL[0], 1.62)]}")
    print(f"code_high_supply = {codes[(NOMINAL[0], 1.98)]}")
    print(f"fine_step_pct = {fine_step * 100:.4f}")
    print(f"raw_cold_pct = {(raw[cold] / raw[NOMINAL] - 1) * 100:.4f}")
    print(f"raw_hot_pct = {(raw[hot] / raw[NOMINAL] - 1) * 100:.4f}")
    print(f"raw_drift_pct = {worst_deviation_pct([raw[cold], raw[hot]], raw[NOMINAL]):.4f}")
    print(f"best_slope = {best_slope(raw, counts, count27, fine_step, scale):.2f}")
    print(f"temp_drift_pct = {worst_deviation_pct([final[cold], final[hot]], final[NOMINAL]):.4f}")
    print(f"supply_drift_pct = {worst_deviation_pct([final[(NOMINAL[0], 1.62)], final[(NOMINAL[0], 1.98)]], final[NOMINAL]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
