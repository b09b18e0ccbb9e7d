"""Command bench: the real-number model with the controller over temperature,
supply and ibias at one corner, with the tester procedure run on the model.

Parameters come from block runs at the corner (surtick.model), with every
fine bit and the coarse bank taken as linear from one step. Temperature runs from -20 to 85 C in 5 K steps at 1.8 V, supply
from 1.62 to 1.98 V in 0.06 V steps at 27 C, and ibias moves 5% either way
at -20 and 85 C; every point is calibrated at each window phase.
"""

import json
import sys

from . import model
from .clock import sensor
from .design import DESIGN_SLOPE, controller_code, rtl_parameter
from .measure import worst_deviation_pct
from .spice import BIAS, Setup, SimulationError
from .tester import TARGET_HZ, SearchError, count_search, trim_search

TEMPS = [float(value) for value in range(-20, 90, 5)]
SUPPLIES = [round(1.62 + 0.06 * step, 2) for step in range(7)]
RING_TEMPS = (-20.0, 0.0, 27.0, 50.0, 85.0)
RING_SUPPLIES = (1.62, 1.98)
BIAS_CHANGE = 0.05
DELAY_POINTS = ((-20.0, 1.8), (27.0, 1.8), (85.0, 1.8), (27.0, 1.62), (27.0, 1.98))


def ring_table(setup):
    rings = {temp: sensor(setup, f"ring_{temp:g}C", temp, 1.8) for temp in RING_TEMPS}
    supplies = {vdd: sensor(setup, f"ring_{vdd:g}V", 27.0, vdd) for vdd in RING_SUPPLIES} | {1.8: rings[27.0]}
    biased = {(temp, step): sensor(setup, f"ring_{temp:g}C_bias{step:+d}", temp, 1.8, BIAS * (1 + BIAS_CHANGE * step))
              for temp in (-20.0, 85.0) for step in (-1, 1)}
    return rings, supplies, biased


def tester(parameters):
    """Trim and stored count found on the model, as the tester finds them on a part."""
    trim, _, _ = trim_search(lambda code: model.raw_frequency(parameters, code, 27.0, 1.8), "model",
                             first=rtl_parameter("T0"))
    # the stored count is searched with the window at the phase that gives the lower count
    count = model.calibrations(parameters, trim, 0, 0, 27.0, 1.8)[0][0]
    count27, _, _ = count_search(lambda estimate: controller_code(count, estimate, DESIGN_SLOPE, trim),
                                 DESIGN_SLOPE, "model")
    return trim, count27


def sweep(parameters, trim, count27, biased):
    reference = model.calibrations(parameters, trim, DESIGN_SLOPE, count27, 27.0, 1.8)[0][2]
    temperature = {temp: model.calibrations(parameters, trim, DESIGN_SLOPE, count27, temp, 1.8) for temp in TEMPS}
    supply = {vdd: model.calibrations(parameters, trim, DESIGN_SLOPE, count27, 27.0, vdd) for vdd in SUPPLIES}
    bias = {key: model.calibrations(parameters, trim, DESIGN_SLOPE, count27, key[0], 1.8, ring=ring)
            for key, ring in biased.items()}

    def worst(points):
        return worst_deviation_pct([frequency for pair in points.values() for _, _, frequency in pair], reference)

    return reference, temperature, supply, bias, worst(temperature), worst(supply), worst(bias)


def main():
    try:
        setup = Setup.from_environment()
        rings, supplies, biased = ring_table(setup)
        parameters = model.block_parameters(setup, rtl_parameter("T0"), True, DELAY_POINTS, rings, supplies)
        trim, count27 = tester(parameters)
        reference, temperature, supply, bias, temp_drift, supply_drift, bias_drift = sweep(
            parameters, trim, count27, biased)
    except (SimulationError, SearchError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        return 1

    for temp, pair in temperature.items():
        print(f"{temp:g} C: " + ", ".join(f"count {count} code {code} {frequency / 1e6:.5f} MHz"
                                          for count, code, frequency in pair), file=sys.stderr)
    # the points, for the datasheet's curves (make curves)
    record = {"corner": setup.corner, "trim": trim, "count27": count27, "reference_hz": reference,
              "temperature": {str(key): value for key, value in temperature.items()},
              "supply": {str(key): value for key, value in supply.items()},
              "raw": {str(temp): model.raw_frequency(parameters, trim, temp, 1.8) for temp in sorted({*TEMPS, 27.0})}}
    (setup.folder / "sweep.json").write_text(json.dumps(record, indent=1))
    print(f"trim = {trim}")
    print(f"count27 = {count27}")
    print(f"freq_error_pct = {(reference / TARGET_HZ - 1) * 100:.4f}")
    print(f"code_cold = {temperature[-20.0][0][1]}")
    print(f"code_hot = {temperature[85.0][0][1]}")
    print(f"temp_drift_pct = {temp_drift:.4f}")
    print(f"supply_drift_pct = {supply_drift:.4f}")
    print(f"bias_drift_pct = {bias_drift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
