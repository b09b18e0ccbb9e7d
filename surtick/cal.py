"""Command bench: the tester procedure at 27 C and 1.8 V, then calibration at
-20, 27 and 85 C and at 1.62 and 1.98 V, and the real-number model's
calibrated frequency at -20, 27 and 85 C against the transistors'.

Each count is taken from a sensing-path run and an oscillator run at code 32
at the same condition (the loop bench runs both together with the real
controller), and each code from the controller's own arithmetic in Icarus.
The model takes its parameters from block runs of this bench (surtick.model).
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from . import model
from .clock import oscillator, sensor
from .design import DESIGN_SLOPE, controller_code, rtl_parameter
from .measure import worst_deviation_pct
from .spice import BIAS, Setup, SimulationError
from .tester import SearchError, count_search
from .trim import search

WORKERS = 1


class Condition(NamedTuple):
    temp: float
    vdd: float

    @property
    def label(self):
        return f"{self.temp:g}C_{self.vdd:g}V"


NOMINAL = Condition(27.0, 1.8)
COLD, HOT = Condition(-20.0, 1.8), Condition(85.0, 1.8)
LOW, HIGH = Condition(27.0, 1.62), Condition(27.0, 1.98)
CONDITIONS = (NOMINAL, COLD, HOT, LOW, HIGH)
TEMPERATURES = (COLD, NOMINAL, HOT)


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
                                            condition.vdd) for condition in CONDITIONS}
        trim, nominal_hz, _ = search(setup)
        # every later run stays within a few percent of the trimmed period
        period = 1.1 / nominal_hz
        raw_runs = {condition: pool.submit(oscillator, setup, f"raw_{condition.label}", trim, 32, condition.temp,
                                           condition.vdd, BIAS, period)
                    for condition in CONDITIONS if condition != NOMINAL}
        rings = {condition: run.result() for condition, run in ring_runs.items()}
        raw = {condition: run.result() for condition, run in raw_runs.items()} | {NOMINAL: nominal_hz}

        counts = {condition: math.floor(32 * rings[condition] / raw[condition]) for condition in CONDITIONS}
        count27, band, _ = count_search(
            lambda estimate: controller_code(counts[NOMINAL], estimate, DESIGN_SLOPE, trim), DESIGN_SLOPE,
            setup.corner)

        # the window's phase gives the controller this count or one more
        codes = {condition: [controller_code(counts[condition] + extra, count27, DESIGN_SLOPE, trim)
                             for extra in (0, 1)] for condition in CONDITIONS}
        points = sorted({(condition, code) for condition in CONDITIONS for code in codes[condition]})

        def calibrated(point):
            condition, code = point
            if code == 32:
                return raw[condition]
            return oscillator(setup, f"cal_{condition.label}_code{code}", trim, code, condition.temp,
                              condition.vdd, BIAS, period)

        final = dict(zip(points, pool.map(calibrated, points)))

    # the model at the transistors' trim and stored count, its own counts and codes
    parameters = model.block_parameters(setup, trim, False, [(condition.temp, 1.8) for condition in TEMPERATURES],
                                        {condition.temp: rings[condition] for condition in TEMPERATURES})
    modelled = {condition: model.calibrations(parameters, trim, DESIGN_SLOPE, count27, condition.temp, 1.8)
                for condition in TEMPERATURES}
    # one fine code's share of the half period at 27 C, from the ramp runs
    fine_step = -sum(parameters.ramp_bits_code.values()) / 63 / (parameters.ramp(trim, 32)
                                                                 + parameters.delay(27.0, 1.8))
    return trim, count27, band, counts, codes, raw, final, fine_step, modelled


def drift_pct(final, codes, conditions):
    """Worst deviation over the conditions, each at both of its codes, from the
    27 C point at the count that the stored count was found with."""
    reference = final[(NOMINAL, codes[NOMINAL][0])]
    values = [final[(condition, code)] for condition in (NOMINAL, *conditions) for code in codes[condition]]
    return worst_deviation_pct(values, reference)


def main():
    try:
        setup = Setup.from_environment()
        trim, count27, band, counts, codes, raw, final, fine_step, modelled = calibrate(setup)
    except (SimulationError, SearchError) as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        return 1

    for condition in CONDITIONS:
        calibrated = ", ".join(f"code {code} {final[(condition, code)] / 1e6:.5f} MHz" for code in codes[condition])
        print(f"{condition.label}: count {counts[condition]} or one more, raw {raw[condition] / 1e6:.5f} MHz, "
              f"calibrated {calibrated}", file=sys.stderr)
    scale = (rtl_parameter("N0") + trim) / (rtl_parameter("N0") + rtl_parameter("T0"))
    print(f"trim = {trim}")
    print(f"count27 = {count27}")
    print(f"count27_band = {band[1] - band[0] + 1}")
    print(f"count_cold = {counts[COLD]}")
    print(f"count_hot = {counts[HOT]}")
    print(f"code_cold = {codes[COLD][0]}")
    print(f"code_hot = {codes[HOT][0]}")
    print(f"code_low_supply = {codes[LOW][0]}")
    print(f"code_high_supply = {codes[HIGH][0]}")
    print(f"fine_step_pct = {fine_step * 100:.4f}")
    print(f"raw_cold_pct = {(raw[COLD] / raw[NOMINAL] - 1) * 100:.4f}")
    print(f"raw_hot_pct = {(raw[HOT] / raw[NOMINAL] - 1) * 100:.4f}")
    print(f"raw_drift_pct = {worst_deviation_pct([raw[COLD], raw[HOT]], raw[NOMINAL]):.4f}")
    print(f"best_slope = {best_slope(raw, counts, count27, fine_step, scale):.2f}")
    print(f"temp_drift_pct = {drift_pct(final, codes, (COLD, HOT)):.4f}")
    print(f"supply_drift_pct = {drift_pct(final, codes, (LOW, HIGH)):.4f}")
    errors = []
    for condition in TEMPERATURES:
        for (count, code, frequency), transistor_code in zip(modelled[condition], codes[condition]):
            errors.append(abs(frequency / final[(condition, transistor_code)] - 1) * 100)
            print(f"model {condition.label}: count {count}, code {code}, {frequency / 1e6:.5f} MHz against "
                  f"code {transistor_code} {final[(condition, transistor_code)] / 1e6:.5f} MHz", file=sys.stderr)
    print(f"model_error_pct = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
