"""Command bench: the tester procedure at 27 C and 1.8 V, then calibration at
-20, 27 and 85 C and at 1.62 and 1.98 V, and the real-number model's
calibrated frequency at -20, 27 and 85 C against the transistors'.

Each count is taken from a sensing-path run and an oscillator run at code 32
at the same condition (the loop bench runs both together with the real
controller), and each code from the controller's own arithmetic in Icarus.
The model takes its parameters from block runs of this bench (surtick.model).
The two-slope setting is judged on the same runs with a stored count of its
own, and the codes at the corner's own temperature and supply are those that
the whole-loop run must latch.
"""

import json
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from . import model
from .clock import oscillator, sensor
from .design import DESIGN_SLOPE, TWO_SLOPE_COLD, TWO_SLOPE_HOT, controller_code, rtl_parameter
from .measure import worst_deviation_pct
from .spice import BIAS, ROOT, Setup, SimulationError
from .tester import SearchError, count_search
from .trim import search

WORKERS = 1
# the locked corners and the crossing runs' own
CORNER_FILES = (ROOT / "signoff" / "surtick.limits.toml", ROOT / "benches" / "crossings.toml")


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


def best_slope(raw, counts, count27, fine_step, scale, sides=(COLD, HOT)):
    """Slope (LSB) whose calibrated error over temperature would be least at
    this corner, from the raw frequencies and a linear fine step; with one
    side, the best slope of that side alone."""
    wanted = {condition: (raw[NOMINAL] / raw[condition] - 1) / fine_step for condition in sides}

    def worst(slope):
        return max(abs(wanted[condition] - slope / 256 * (counts[condition] - count27) * scale)
                   for condition in wanted)

    return min((step / 4 for step in range(-2048, 2048)), key=worst)


def corner_condition(corner, files=CORNER_FILES):
    """The corner's own temperature and supply; the bench's SIGNOFF_TEMP and
    SIGNOFF_VDD hold the rows' 27 C and 1.8 V instead."""
    for path in files:
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            if entry.get("name") == corner:
                try:
                    return Condition(float(entry["temp"]), float(entry["vdd"]))
                except (KeyError, TypeError, ValueError):
                    raise SimulationError(f"{path}: corner {corner} has no usable temp and vdd") from None
    raise SimulationError(f"corner {corner} is in none of {', '.join(str(path) for path in files)}")


class Calibration(NamedTuple):
    trim: int
    count27: int
    band: tuple
    counts: dict
    codes: dict
    raw: dict
    final: dict
    count27_two: int
    codes_two: dict
    own: Condition
    parameters: model.Parameters
    fine_step: float
    modelled: dict


def rho_prime(raw, final, trim, n0):
    """The fine code's share of the period in coarse steps of the side, fitted
    through zero to the oscillator runs off code 32 at -20 and 85 C."""
    points = [((code - 32) / (n0 + trim), raw[condition] / frequency - 1)
              for (condition, code), frequency in final.items() if condition in (COLD, HOT) and code != 32]
    if not points:
        raise SimulationError("no oscillator run off code 32 to fit rho' to")
    return sum(x * y for x, y in points) / sum(x * x for x, _ in points)


def calibrate(setup):
    own = corner_condition(setup.corner)
    conditions = CONDITIONS + ((own,) if own not in CONDITIONS else ())
    with ThreadPoolExecutor(WORKERS) as pool:
        # the sensor runs need no trim, so they go alongside the trim search
        ring_runs = {condition: pool.submit(sensor, setup, f"sense_{condition.label}", condition.temp,
                                            condition.vdd) for condition in conditions}
        trim, nominal_hz, _ = search(setup)
        # every later run stays within a few percent of the trimmed period
        period = 1.1 / nominal_hz
        raw_runs = {condition: pool.submit(oscillator, setup, f"raw_{condition.label}", trim, 32, condition.temp,
                                           condition.vdd, BIAS, period)
                    for condition in conditions if condition != NOMINAL}
        rings = {condition: run.result() for condition, run in ring_runs.items()}
        raw = {condition: run.result() for condition, run in raw_runs.items()} | {NOMINAL: nominal_hz}

        counts = {condition: math.floor(32 * rings[condition] / raw[condition]) for condition in conditions}
        count27, band, _ = count_search(
            lambda estimate: controller_code(counts[NOMINAL], estimate, DESIGN_SLOPE, trim), DESIGN_SLOPE,
            setup.corner)

        # the window's phase gives the controller this count or one more
        codes = {condition: [controller_code(counts[condition] + extra, count27, DESIGN_SLOPE, trim)
                             for extra in (0, 1)] for condition in conditions}

        # the two-slope setting stores its own count, found with both pins set
        count27_two, _, _ = count_search(
            lambda estimate: controller_code(counts[NOMINAL], estimate, TWO_SLOPE_COLD, trim, TWO_SLOPE_HOT),
            TWO_SLOPE_COLD, setup.corner)
        codes_two = {condition: [controller_code(counts[condition] + extra, count27_two, TWO_SLOPE_COLD, trim,
                                                 TWO_SLOPE_HOT) for extra in (0, 1)] for condition in TEMPERATURES}

        # a point already run at the same code serves both settings
        points = sorted({(condition, code) for condition in CONDITIONS for code in codes[condition]}
                        | {(condition, code) for condition in TEMPERATURES for code in codes_two[condition]})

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
    fine_step = -sum(parameters.ramp_bits_code.values()) / 63 / half_period(parameters, trim)
    return Calibration(trim, count27, band, counts, codes, raw, final, count27_two, codes_two, own,
                       parameters, fine_step, modelled)


def half_period(parameters, trim):
    return parameters.ramp(trim, 32) + parameters.delay(27.0, 1.8)


def drift_pct(final, codes, conditions):
    """Worst deviation over the conditions, each at both of its codes, from the
    27 C point at the count that the stored count was found with."""
    reference = final[(NOMINAL, codes[NOMINAL][0])]
    values = [final[(condition, code)] for condition in (NOMINAL, *conditions) for code in codes[condition]]
    return worst_deviation_pct(values, reference)


def record(setup, result):
    """The figures that the two-slope pin choice needs (surtick.slopes), as cal.json in the run folder."""
    half = half_period(result.parameters, result.trim)
    content = {
        "corner": setup.corner, "seed": os.environ.get("SIGNOFF_SEED", ""), "trim": result.trim,
        "count27": result.count27, "n0": rtl_parameter("N0"), "t0": rtl_parameter("T0"),
        "counts": {condition.label: result.counts[condition] for condition in TEMPERATURES},
        "raw_hz": {condition.label: result.raw[condition] for condition in TEMPERATURES},
        "fine_bit_share": [result.parameters.ramp_bits_code[bit] / half for bit in range(6)],
        "calibrated_hz": {f"{condition.label} {code}": value for (condition, code), value in result.final.items()
                          if condition in TEMPERATURES},
    }
    (setup.folder / "cal.json").write_text(json.dumps(content, indent=1))


def main():
    try:
        setup = Setup.from_environment()
        result = calibrate(setup)
        record(setup, result)
        fitted = rho_prime(result.raw, result.final, result.trim, rtl_parameter("N0"))
    except (SimulationError, SearchError) as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        return 1
    trim, count27, band, counts, codes = result.trim, result.count27, result.band, result.counts, result.codes
    raw, final, fine_step, modelled = result.raw, result.final, result.fine_step, result.modelled

    for condition in CONDITIONS:
        calibrated = ", ".join(f"code {code} {final[(condition, code)] / 1e6:.5f} MHz" for code in codes[condition])
        print(f"{condition.label}: count {counts[condition]} or one more, raw {raw[condition] / 1e6:.5f} MHz, "
              f"calibrated {calibrated}", file=sys.stderr)
    for condition in TEMPERATURES:
        calibrated = ", ".join(f"code {code} {final[(condition, code)] / 1e6:.5f} MHz"
                               for code in result.codes_two[condition])
        print(f"{condition.label} at slopes {TWO_SLOPE_COLD} and {TWO_SLOPE_HOT}: calibrated {calibrated}",
              file=sys.stderr)
    n0 = rtl_parameter("N0")
    scale = (n0 + trim) / (n0 + rtl_parameter("T0"))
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

    print(f"best_slope_cold = {best_slope(raw, counts, count27, fine_step, scale, (COLD,)):.2f}")
    print(f"best_slope_hot = {best_slope(raw, counts, count27, fine_step, scale, (HOT,)):.2f}")
    print(f"count27_two_slope = {result.count27_two}")
    print(f"temp_drift_two_slope_pct = {drift_pct(final, result.codes_two, (COLD, HOT)):.4f}")
    # the tracking conversion's rho', from the oscillator runs and from the block runs, whose
    # loop delay does not grow with the side's capacitance and so reads about 4% low
    print(f"rho_prime = {fitted:.4f}")
    print(f"rho_prime_blocks = {-fine_step * (n0 + trim):.4f}")

    # pins of the whole-loop run at the corner's own temperature and supply, single slope
    print(f"code_corner_low = {codes[result.own][0]}")
    print(f"code_corner_high = {codes[result.own][1]}")
    print(f"freq27_mhz = {final[(NOMINAL, codes[NOMINAL][0])] / 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
