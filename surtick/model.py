"""The real-number model of the analog part with the real controller, in Icarus.

Parameters come from block runs at one corner (surtick.blocks): R against
temperature, the ramp time at 27 C of the base trim and code and the change
that each bank bit makes to it, the loop delay against temperature and
supply, and the ring's frequency. A side's ramp time is R C, so each
capacitance is a ramp time divided by R at 27 C."""

import json
import math
import re
import subprocess
from dataclasses import asdict, dataclass, field

from . import blocks
from .design import rtl_parameter
from .spice import BIAS, ROOT, SimulationError

MODEL = ROOT / "build" / "rtl" / "model_tb.vvp"
# sixteen starts across a ring cycle, so that both counts a window can give are met
# unless the window holds within a sixteenth of a whole number of ring cycles
PHASES = tuple(step / 16 for step in range(16))
TARGET_HALF_PERIOD = 62.5e-9


@dataclass
class Parameters:
    """A corner's block-run results. Tables map temperature (C) or supply (V)
    to a value; between their points the model interpolates."""

    base_trim: int
    base_code: int
    ramp_base: float
    ramp_bits_trim: dict
    ramp_bits_code: dict
    resistance: dict
    capacitance_scale: dict
    delay_temp: dict
    delay_supply: dict
    ring_temp: dict
    ring_supply: dict = field(default_factory=dict)

    def ramp(self, trim, code):
        """Ramp time (s) of a side at 27 C, by superposition of the bank bits."""
        value = self.ramp_base
        for bit, step in self.ramp_bits_trim.items():
            value += (((trim >> bit) & 1) - ((self.base_trim >> bit) & 1)) * step
        for bit, step in self.ramp_bits_code.items():
            value += (((code >> bit) & 1) - ((self.base_code >> bit) & 1)) * step
        return value

    def capacitances(self):
        """The side's fixed part and the weight of each bank bit (F)."""
        resistance = self.resistance[27]
        fixed = self.ramp(0, 0) / resistance
        coarse = [self.ramp(1 << bit, 0) / resistance - fixed for bit in range(8)]
        fine = [self.ramp(0, 1 << bit) / resistance - fixed for bit in range(6)]
        return fixed, coarse, fine

    def delay(self, temp, vdd):
        """Loop delay (s): its change with temperature at 1.8 V plus its change with supply at 27 C."""
        return interpolate(self.delay_temp, temp) + interpolate(self.delay_supply, vdd) - interpolate(
            self.delay_supply, 1.8)

    def ring(self, temp, vdd):
        """Ring frequency (Hz), its temperature and supply changes taken as ratios."""
        value = math.exp(interpolate({key: math.log(item) for key, item in self.ring_temp.items()}, temp))
        if vdd != 1.8:
            if not self.ring_supply:
                raise SimulationError("the ring has no supply table")
            value *= interpolate(self.ring_supply, vdd) / interpolate(self.ring_supply, 1.8)
        return value


def save(parameters, path):
    """The parameters as JSON, for reruns of the model without the block runs."""
    path.write_text(json.dumps({name: {str(key): value for key, value in item.items()} if isinstance(item, dict)
                                else item for name, item in asdict(parameters).items()}, indent=1))


def load(path):
    content = json.loads(path.read_text())
    try:
        return Parameters(**{name: {float(key) if "." in key else int(key): value for key, value in item.items()}
                             if isinstance(item, dict) else item for name, item in content.items()})
    except (TypeError, ValueError) as error:
        raise SimulationError(f"{path}: not a set of model parameters ({error})") from None


def interpolate(table, point):
    """Quadratic through the three nearest points of a table (linear with two,
    the value itself with one); no extrapolation beyond half a step."""
    keys = sorted(table)
    if not keys:
        raise SimulationError("empty table")
    if len(keys) == 1:
        return table[keys[0]]
    span = keys[-1] - keys[0]
    if point < keys[0] - 1e-9 * max(1.0, span) or point > keys[-1] + 1e-9 * max(1.0, span):
        raise SimulationError(f"{point} lies outside the table's {keys[0]} to {keys[-1]}")
    nearest = sorted(keys, key=lambda key: abs(key - point))[:3]
    total = 0.0
    for key in nearest:
        weight = 1.0
        for other in nearest:
            if other != key:
                weight *= (point - other) / (key - other)
        total += weight * table[key]
    return total


def conditions(parameters, temp, vdd):
    """R (ohm), the side capacitance's scale against 27 C, the loop delay (s)
    and the ring frequency (Hz) at a temperature and supply."""
    return (interpolate(parameters.resistance, temp), interpolate(parameters.capacitance_scale, temp),
            parameters.delay(temp, vdd), parameters.ring(temp, vdd))


def pins(parameters, trim, slope, count27, slope_hot=None, scale=1.0):
    """Plusargs of the model's testbench: capacitances at the given scale, and the controller's pins."""
    fixed, coarse, fine = parameters.capacitances()
    fixed, coarse, fine = fixed * scale, [value * scale for value in coarse], [value * scale for value in fine]
    arguments = [f"+c_fixed={fixed:.6e}", f"+trim={trim}", f"+slope={slope & 0x3ff}", f"+count27={count27}"]
    if slope_hot is not None:
        arguments.append(f"+slope_hot={slope_hot & 0x3ff}")
    arguments += [f"+c_coarse{bit}={value:.6e}" for bit, value in enumerate(coarse)]
    arguments += [f"+c_fine{bit}={value:.6e}" for bit, value in enumerate(fine)]
    return arguments


def period(parameters, trim, code, resistance, scale, delay):
    """The model's clock period (s), 2 R C + 2 tau."""
    fixed, coarse, fine = parameters.capacitances()
    capacitance = fixed + sum(value for bit, value in enumerate(coarse) if (trim >> bit) & 1) + sum(
        value for bit, value in enumerate(fine) if (code >> bit) & 1)
    return 2 * (resistance * scale * capacitance + delay)


def run_model(parameters, trim, slope, count27, temp, vdd, phase, raw=False, ring=None, slope_hot=None):
    """One run of the model with the controller: (count, code, frequency in Hz),
    or with raw the clock at code 32 (count and code then read 0 and 32)."""
    if not MODEL.is_file():
        raise SimulationError(f"{MODEL} is missing: run make first")
    resistance, scale, delay, ring_hz = conditions(parameters, temp, vdd if ring is None else 1.8)
    # a ring frequency from a run at another ibias stands in for the table's
    if ring is not None:
        delay, ring_hz = parameters.delay(temp, vdd), ring
    arguments = [f"+r={resistance:.6e}", f"+tau={delay:.6e}", f"+f_ring={ring_hz:.6e}", f"+phase={phase}",
                 *pins(parameters, trim, slope, count27, slope_hot, scale)]
    if raw:
        arguments.append("+raw")
    done = subprocess.run(["vvp", "-n", str(MODEL), *arguments], capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"^(count|code|freq_hz) = ([-0-9.e+]+)$", done.stdout, re.M))
    wanted = {"freq_hz"} if raw else {"count", "code", "freq_hz"}
    if done.returncode or set(values) != wanted:
        raise SimulationError(f"model run failed: {done.stdout[-300:]} {done.stderr[-300:]}")
    if raw:
        return 0, 32, float(values["freq_hz"])
    return int(values["count"]), int(values["code"]), float(values["freq_hz"])


def run_schedule(parameters, trim, slope, count27, schedule, track, slope_hot=None):
    """The model's testbench through a schedule file (surtick.track); its record as text."""
    if not MODEL.is_file():
        raise SimulationError(f"{MODEL} is missing: run make first")
    resistance, _, delay, ring_hz = conditions(parameters, 27.0, 1.8)
    arguments = [f"+r={resistance:.6e}", f"+tau={delay:.6e}", f"+f_ring={ring_hz:.6e}", "+phase=0",
                 f"+track={track}", f"+schedule={schedule}", *pins(parameters, trim, slope, count27, slope_hot)]
    # the testbench stops itself on a count of periods; the timeout only guards a hung simulator
    done = subprocess.run(["vvp", "-n", str(MODEL), *arguments], capture_output=True, text=True, timeout=600)
    stopped = re.findall(r"^(?:FATAL|ERROR|VVP ERROR).*$", done.stdout + done.stderr, re.M)
    if done.returncode or stopped:
        raise SimulationError(f"model record failed: {stopped[0] if stopped else done.stderr[-300:]}")
    return done.stdout


def block_parameters(setup, base_trim, coarse_step, delay_points, rings, ring_supply=None):
    """Parameters from block runs at the setup's corner.

    A short ramp run of the base trim at code 32 finds the ramp time, so that
    the later ramp runs change phase close to the half period; the loop delay
    is then measured at each (temp, vdd) of delay_points on a capacitor that
    gives the ramp's own slope. Ramp runs at -20 and 85 C give the side's
    capacitance against temperature, and one at 27 C takes each fine bit
    toggled from code 32, and with coarse_step also one coarse bit, whose
    step per coarse code then stands for the whole coarse bank."""
    n0, t0 = rtl_parameter("N0"), rtl_parameter("T0")
    guess = 1.6 * TARGET_HALF_PERIOD * (n0 + base_trim) / (n0 + t0)
    base = (base_trim, 32)
    (first_ramp, slope), = blocks.ramp_times(setup, "ramp_first", [base], guess)
    # the corner moves the MIM density, so the first delay run's slope resizes the capacitor
    capacitance = BIAS / slope
    _, bench_slope = blocks.loop_delay(setup, capacitance, 27.0, 1.8)
    capacitance *= bench_slope / slope
    delays = {point: blocks.loop_delay(setup, capacitance, *point)[0] for point in delay_points}
    resistance = blocks.resistance(setup, [-20, 85])

    hot_cold = {}
    for temp in (-20, 85):
        expected = first_ramp * resistance[temp] / resistance[27] + delays[(float(temp), 1.8)]
        (hot_cold[temp], _), = blocks.ramp_times(setup, f"ramp_{temp}C", [base], expected, temp=float(temp))

    configs = [base] + [(base_trim, 32 ^ (1 << bit)) for bit in range(6)]
    coarse_bit = 3
    if coarse_step:
        configs.append((base_trim ^ (1 << coarse_bit), 32))
    ramps = blocks.ramp_times(setup, "ramp", configs, first_ramp + delays[(27.0, 1.8)])
    ramp_base = ramps[0][0]
    scale = {27: 1.0} | {temp: ramp / resistance[temp] / (ramp_base / resistance[27]) for temp, ramp in hot_cold.items()}
    fine = {bit: (1 if not (32 >> bit) & 1 else -1) * (ramps[1 + bit][0] - ramp_base) for bit in range(6)}
    coarse = {}
    if coarse_step:
        sign = 1 if not (base_trim >> coarse_bit) & 1 else -1
        unit = sign * (ramps[7][0] - ramp_base) / (1 << coarse_bit)
        coarse = {bit: unit * (1 << bit) for bit in range(8)}
    return Parameters(
        base_trim=base_trim, base_code=32, ramp_base=ramp_base, ramp_bits_trim=coarse, ramp_bits_code=fine,
        resistance=resistance, capacitance_scale=scale,
        delay_temp={temp: value for (temp, vdd), value in delays.items() if vdd == 1.8},
        delay_supply={vdd: value for (temp, vdd), value in delays.items() if temp == 27.0},
        ring_temp=rings, ring_supply=ring_supply or {})


def raw_frequency(parameters, trim, temp, vdd):
    """The model's clock at code 32, no calibration."""
    return run_model(parameters, trim, 0, 0, temp, vdd, 0.0, raw=True)[2]


def calibrations(parameters, trim, slope, count27, temp, vdd, ring=None, slope_hot=None):
    """(count, code, frequency) at the window phases that give the lowest and
    the highest count, in that order."""
    results = [run_model(parameters, trim, slope, count27, temp, vdd, phase, ring=ring, slope_hot=slope_hot)
               for phase in PHASES]
    return min(results), max(results)
