"""Command bench: the real-number model with the controller over temperature,
supply and ibias at one corner, with the tester procedure run on the model.

Parameters come from block runs at the corner (surtick.model), with every
fine bit and the coarse bank taken as linear from one step. Temperature runs
from -20 to 85 C in 5 K steps at 1.8 V, supply from 1.62 to 1.98 V in 0.06 V
steps at 27 C, and ibias moves 5% either way at -20 and 85 C; every point is
calibrated at each window phase. The temperature sweep is repeated at the
two-slope pins, which then run the tracking record (surtick.track).
"""

import json
import sys

from . import model, track
from .clock import sensor
from .design import DESIGN_SLOPE, TWO_SLOPE_COLD, TWO_SLOPE_HOT, controller_code, rtl_parameter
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


def trim_on_model(parameters):
    """Trim found on the model, as the tester finds it on a part."""
    trim, _, _ = trim_search(lambda code: model.raw_frequency(parameters, code, 27.0, 1.8), "model",
                             first=rtl_parameter("T0"))
    return trim


def stored_count(parameters, trim, slope, slope_hot=None):
    """Stored count found on the model with the given pins."""
    # the stored count is searched with the window at the phase that gives the lower count
    count = model.calibrations(parameters, trim, 0, 0, 27.0, 1.8)[0][0]
    count27, _, _ = count_search(lambda estimate: controller_code(count, estimate, slope, trim, slope_hot),
                                 slope, "model")
    return count27


def worst(points, reference):
    return worst_deviation_pct([frequency for pair in points.values() for _, _, frequency in pair], reference)


def sweep(parameters, trim, count27, biased):
    reference = model.calibrations(parameters, trim, DESIGN_SLOPE, count27, 27.0, 1.8)[0][2]
    temperature = {temp: model.calibrations(parameters, trim, DESIGN_SLOPE, count27, temp, 1.8) for temp in TEMPS}
    supply = {vdd: model.calibrations(parameters, trim, DESIGN_SLOPE, count27, 27.0, vdd) for vdd in SUPPLIES}
    bias = {key: model.calibrations(parameters, trim, DESIGN_SLOPE, count27, key[0], 1.8, ring=ring)
            for key, ring in biased.items()}
    return (reference, temperature, supply, bias, worst(temperature, reference), worst(supply, reference),
            worst(bias, reference))


def two_slope_sweep(parameters, trim, count27):
    """The temperature sweep at the design pin pair; en_cal results by (temp, vdd), 27 C included."""
    results = {(temp, 1.8): model.calibrations(parameters, trim, TWO_SLOPE_COLD, count27, temp, 1.8,
                                               slope_hot=TWO_SLOPE_HOT) for temp in [*TEMPS, 27.0]}
    reference = results[(27.0, 1.8)][0][2]
    drift = worst({key: value for key, value in results.items() if key[0] in TEMPS}, reference)
    return reference, results, drift


def tracking(setup, parameters, trim, count27, reference, en_cal):
    """The tracking record at the design pin pair (surtick.track); en_cal holds the
    en_cal results by (temp, vdd) and gains those of the held conditions."""
    commands = track.plan()
    schedule = setup.folder / "track_schedule.txt"
    schedule.write_text(track.schedule_text(commands, lambda temp, vdd: model.conditions(parameters, temp, vdd)))
    text = model.run_schedule(parameters, trim, TWO_SLOPE_COLD, count27, schedule, track.TRACK, TWO_SLOPE_HOT)
    (setup.folder / "track_record.txt").write_text(text)

    expected = {}
    for name, temp, vdd in track.held(commands):
        if (temp, vdd) not in en_cal:
            en_cal[(temp, vdd)] = model.calibrations(parameters, trim, TWO_SLOPE_COLD, count27, temp, vdd,
                                                     slope_hot=TWO_SLOPE_HOT)
        expected[name] = {code for _, code, _ in en_cal[(temp, vdd)]}
    conditions = [model.conditions(parameters, command.temp, command.vdd) for command in commands
                  if command.kind == "condition"]

    def period_at(index, code):
        resistance, scale, delay, _ = conditions[index]
        return model.period(parameters, trim, code, resistance, scale, delay)

    figures = track.judge(track.parse(text), commands, period_at, reference, expected)
    (setup.folder / "track.txt").write_text(track.table(figures.rows))
    return figures


def fine_share(parameters, trim, temp):
    """rho': the fine bank's mean step in coarse steps of the side, as a share
    of the period at code 32 (surtick.cal prints the same at 27 C)."""
    resistance, scale, delay, _ = model.conditions(parameters, temp, 1.8)
    low, middle, high = (model.period(parameters, trim, code, resistance, scale, delay) for code in (0, 32, 63))
    return (high - low) / 63 / middle * (rtl_parameter("N0") + trim)


def main():
    try:
        setup = Setup.from_environment()
        rings, supplies, biased = ring_table(setup)
        parameters = model.block_parameters(setup, rtl_parameter("T0"), True, DELAY_POINTS, rings, supplies)
        model.save(parameters, setup.folder / "parameters.json")
        trim = trim_on_model(parameters)
        count27 = stored_count(parameters, trim, DESIGN_SLOPE)
        reference, temperature, supply, bias, temp_drift, supply_drift, bias_drift = sweep(
            parameters, trim, count27, biased)
        count27_two = stored_count(parameters, trim, TWO_SLOPE_COLD, TWO_SLOPE_HOT)
        reference_two, two_slope, two_slope_drift = two_slope_sweep(parameters, trim, count27_two)
    except (SimulationError, SearchError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        return 1
    # a record that cannot run leaves its figures out, so that only the tracking rows fail
    try:
        tracked = tracking(setup, parameters, trim, count27_two, reference_two, two_slope)
    except (SimulationError, track.RecordError) as error:
        print(f"tracking record failed: {error}", file=sys.stderr)
        tracked = None

    for temp, pair in temperature.items():
        print(f"{temp:g} C: " + ", ".join(f"count {count} code {code} {frequency / 1e6:.5f} MHz"
                                          for count, code, frequency in pair), file=sys.stderr)
    for temp in TEMPS:
        print(f"{temp:g} C at slopes {TWO_SLOPE_COLD} and {TWO_SLOPE_HOT}: " + ", ".join(
            f"count {count} code {code} {frequency / 1e6:.5f} MHz" for count, code, frequency in two_slope[(temp, 1.8)]),
            file=sys.stderr)
    if tracked:
        print(f"tracking: largest step across a change of temperature or supply "
              f"{tracked.condition_step_lsb:.3f} LSB", file=sys.stderr)
    for name, condition, counts, seen, wanted in tracked.misses if tracked else []:
        print(f"tracking miss at {name} ({condition.temp:g} C, {condition.vdd:g} V): counts and codes "
              f"{counts}, codes in use {seen}, en_cal gives {wanted}", file=sys.stderr)
    print("rho' of the model at -20, 27 and 85 C: " + ", ".join(
        f"{fine_share(parameters, trim, temp):.4f}" for temp in (-20.0, 27.0, 85.0)), file=sys.stderr)

    # the points, for the datasheet's curves (make curves)
    record = {"corner": setup.corner, "trim": trim, "count27": count27, "reference_hz": reference,
              "temperature": {str(key): value for key, value in temperature.items()},
              "supply": {str(key): value for key, value in supply.items()},
              "raw": {str(temp): model.raw_frequency(parameters, trim, temp, 1.8) for temp in sorted({*TEMPS, 27.0})},
              "two_slope": {"slope": TWO_SLOPE_COLD, "slope_hot": TWO_SLOPE_HOT, "count27": count27_two,
                            "reference_hz": reference_two,
                            "temperature": {str(temp): two_slope[(temp, 1.8)] for temp in TEMPS}}}
    (setup.folder / "sweep.json").write_text(json.dumps(record, indent=1))
    print(f"trim = {trim}")
    print(f"count27 = {count27}")
    print(f"freq_error_pct = {(reference / TARGET_HZ - 1) * 100:.4f}")
    print(f"code_cold = {temperature[-20.0][0][1]}")
    print(f"code_hot = {temperature[85.0][0][1]}")
    print(f"temp_drift_pct = {temp_drift:.4f}")
    print(f"supply_drift_pct = {supply_drift:.4f}")
    print(f"bias_drift_pct = {bias_drift:.4f}")
    print(f"count27_two_slope = {count27_two}")
    print(f"two_slope_drift_pct = {two_slope_drift:.4f}")
    if tracked:
        print(f"track_error_pct = {tracked.error_pct:.4f}")
        print(f"track_step_lsb = {tracked.step_lsb:.3f}")
        print(f"track_code_misses = {len(tracked.misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
