"""Tracking record of the model with the controller: the schedule of
conditions that the model's testbench runs, and the figures read from its
record of clock edges and recalibrations."""

import math
import re
from dataclasses import dataclass
from typing import NamedTuple

TRACK = 1
START_TEMP = -20
END_TEMP = 85
HOLD_INTERVALS = 16
# the code moves one LSB a recalibration, so eight are enough to settle after any step in the record
CHECK_INTERVALS = 8
SUPPLY_LOW, SUPPLY_HIGH, SUPPLY_NOMINAL = 1.62, 1.98, 1.8
SUPPLY_STEPS = 50


class RecordError(ValueError):
    pass


class Command(NamedTuple):
    kind: str
    temp: float = 0.0
    vdd: float = 0.0
    name: str = ""


def plan(pulses=False):
    """The record: a first calibration at -20 C, temperature up to 85 C and
    back at 1 K an interval, then at -20 C the supply down to 1.62 V, up to
    1.98 V and back over 100 intervals, and a 0.18 V step up to 1.8 V, with
    the code checked after each hold. With pulses every interval is an
    en_cal calibration in place of a tracking one."""
    commands = []
    state = {"temp": float(START_TEMP), "vdd": SUPPLY_NOMINAL}

    def interval():
        commands.append(Command("calibrate" if pulses else "interval"))

    def move(temp=None, vdd=None):
        interval()
        state["temp"] = state["temp"] if temp is None else float(temp)
        state["vdd"] = state["vdd"] if vdd is None else round(vdd, 4)
        commands.append(Command("condition", state["temp"], state["vdd"]))

    def hold(name):
        for _ in range(HOLD_INTERVALS - CHECK_INTERVALS):
            interval()
        commands.append(Command("mark", state["temp"], state["vdd"], name))
        for _ in range(CHECK_INTERVALS):
            interval()
        commands.append(Command("mark", state["temp"], state["vdd"], "end"))

    commands.append(Command("condition", state["temp"], state["vdd"]))
    commands.append(Command("calibrate"))
    hold("cold_start")
    for temp in range(START_TEMP + 1, END_TEMP + 1):
        move(temp=temp)
        if temp == 27:
            hold("rising_27C")
    hold("hot")
    for temp in range(END_TEMP - 1, START_TEMP - 1, -1):
        move(temp=temp)
        if temp == 27:
            hold("falling_27C")
    hold("cold_end")

    step = (SUPPLY_HIGH - SUPPLY_LOW) / SUPPLY_STEPS
    for index in range(1, round((SUPPLY_NOMINAL - SUPPLY_LOW) / step) + 1):
        move(vdd=SUPPLY_NOMINAL - index * step)
    for index in range(1, SUPPLY_STEPS + 1):
        move(vdd=SUPPLY_LOW + index * step)
    hold("high_supply")
    for index in range(1, SUPPLY_STEPS + 1):
        move(vdd=SUPPLY_HIGH - index * step)
    hold("low_supply")
    move(vdd=SUPPLY_NOMINAL)
    hold("supply_step")
    return commands


def held(commands):
    """Name, temperature and supply of each checked hold."""
    return [(command.name, command.temp, command.vdd) for command in commands
            if command.kind == "mark" and command.name != "end"]


def schedule_text(commands, values):
    """The testbench's schedule; values(temp, vdd) gives R (ohm), the
    capacitance scale, the loop delay (s) and the ring frequency (Hz)."""
    lines = []
    for command in commands:
        if command.kind == "condition":
            resistance, scale, delay, ring = values(command.temp, command.vdd)
            lines.append(f"condition {resistance:.6e} {scale:.8f} {delay:.6e} {ring:.6e}")
        elif command.kind == "mark":
            lines.append(f"mark {command.name}")
        else:
            lines.append(command.kind)
    return "\n".join(lines) + "\n"


@dataclass
class Record:
    edges: list
    recalibrations: list
    marks: list
    conditions: list
    end: float


LINE = re.compile(r"^(?:(e) ([-0-9.e+]+) (\d+)|(r) ([-0-9.e+]+) (\d+) (\d+)|(c) ([-0-9.e+]+)|(m) ([-0-9.e+]+) (\S+)"
                  r"|(end) ([-0-9.e+]+))$")


def parse(text):
    """The testbench's record: edges (ns, code, condition), recalibrations
    (ns, count, code, condition), marks (ns, name, condition) and the time
    (ns) at which each condition was applied. Other lines are ignored."""
    edges, recalibrations, marks, conditions = [], [], [], []
    end = None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        if end is not None:
            raise RecordError("record continues after its end line")
        if match[1]:
            if not conditions:
                raise RecordError("clock edge before the first condition")
            edges.append((float(match[2]), int(match[3]), len(conditions) - 1))
        elif match[4]:
            recalibrations.append((float(match[5]), int(match[6]), int(match[7]), len(conditions) - 1))
        elif match[8]:
            conditions.append(float(match[9]))
        elif match[10]:
            marks.append((float(match[11]), match[12], len(conditions) - 1))
        else:
            end = float(match[14])
    if end is None:
        raise RecordError("record has no end line: the testbench stopped early")
    if len(edges) < 3 or not recalibrations:
        raise RecordError(f"record holds {len(edges)} clock edges and {len(recalibrations)} recalibrations")
    times = [time for time, _, _ in edges]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError("clock edges do not advance")
    return Record(edges, recalibrations, marks, conditions, end)


class Figures(NamedTuple):
    error_pct: float
    step_lsb: float
    condition_step_lsb: float
    misses: list
    rows: list


def judge(record, commands, period_at, reference_hz, expected):
    """Figures of a record.

    period_at(condition, code) is the clock period (s) at a condition (an
    index into the schedule's conditions) and code. The error is judged on
    every period from the second after the first calibration's latch. A step
    is a period against the one two before it, in the single-code step at
    the lowest code in use over the three, and is the controller's unless a
    condition changed in between. Each hold is judged against
    expected[name], the en_cal codes at that condition at the window phases
    of the lowest and the highest count."""
    conditions = [command for command in commands if command.kind == "condition"]
    if len(conditions) != len(record.conditions):
        raise RecordError(f"record applied {len(record.conditions)} conditions, the schedule holds {len(conditions)}")
    names = [name for name, _, _ in held(commands)]
    if [name for _, name, _ in record.marks] != [item for name in names for item in (name, "end")]:
        raise RecordError("record's marks differ from the schedule's holds")
    if reference_hz <= 0 or math.isnan(reference_hz):
        raise RecordError("reference frequency is not usable")

    latched = record.recalibrations[0][0]
    first = next((index for index, (time, _, _) in enumerate(record.edges) if time > latched), None)
    if first is None or first + 3 > len(record.edges):
        raise RecordError("record ends before the first calibration's code is in use")
    periods = []
    for index in range(first + 1, len(record.edges)):
        time, code, condition = record.edges[index]
        span = (time - record.edges[index - 1][0]) * 1e-9
        periods.append((index, span, time, code, condition))

    error = max(abs(1 / (span * reference_hz) - 1) for _, span, _, _, _ in periods) * 100
    # each half period takes the code at its start, so a new code can split one period; each
    # period is therefore compared with the one before the last, which counts such a step whole.
    # A step of the schedule's own temperature or supply moves the raw clock, which is not the
    # controller's step, so comparisons across one are kept apart.
    step, condition_step = 0.0, 0.0
    for (_, before, _, _, _), (index, span, _, _, condition) in zip(periods, periods[2:]):
        around = record.edges[index - 3:index + 1]
        lower = min(min(code for _, code, _ in around), 62)
        lsb = abs(period_at(condition, lower + 1) - period_at(condition, lower))
        if len({number for _, _, number in around}) == 1:
            step = max(step, abs(span - before) / lsb)
        else:
            condition_step = max(condition_step, abs(span - before) / lsb)

    misses = []
    for (start, name, condition), (stop, _, _) in zip(record.marks[::2], record.marks[1::2]):
        seen = sorted({code for time, code, _ in record.edges if start < time <= stop})
        wanted = expected[name]
        if not seen or any(code not in wanted for code in seen):
            counts = [(count, code) for time, count, code, _ in record.recalibrations if start < time <= stop]
            misses.append((name, conditions[condition], counts, seen, sorted(set(wanted))))

    rows = []
    for number, command in enumerate(conditions):
        inside = [(span, code) for _, span, _, code, condition in periods if condition == number]
        if not inside:
            continue
        deviations = [(1 / (span * reference_hz) - 1) * 100 for span, _ in inside]
        rows.append((record.conditions[number] * 1e-3, command.temp, command.vdd, inside[-1][1], min(deviations),
                     max(deviations)))
    return Figures(error, step, condition_step, misses, rows)


def table(rows):
    """The record by condition, for the datasheet's curves."""
    lines = ["# time_us temp_c vdd_v code error_min_pct error_max_pct"]
    lines += [f"{time:.3f} {temp:g} {vdd:g} {code} {low:.4f} {high:.4f}" for time, temp, vdd, code, low, high in rows]
    return "\n".join(lines) + "\n"
