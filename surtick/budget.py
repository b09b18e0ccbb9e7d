"""Error budget of the temperature, supply and trim rows against measured contributions."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# allocations are compared with a little slack so that a value typed at its line passes
SLACK = 1e-9


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    key: str
    text: str
    allocation_pct: float
    carried: str = ""

    @property
    def measured(self):
        return self.key != "margin" and not self.carried

    @property
    def label(self):
        return f"{self.text} ({self.carried})" if self.carried else self.text


@dataclass(frozen=True)
class Row:
    key: str
    title: str
    limit_pct: float
    lines: tuple

    def allocated_pct(self):
        return sum(line.allocation_pct for line in self.lines)

    def rss_pct(self):
        return math.sqrt(sum(line.allocation_pct ** 2 for line in self.lines if line.key != "margin"))


# temperature row on a raw drift of about 3.7% with a body-dominated resistor
TEMPERATURE = Row("temperature", "Temperature row, ±1.0% of the 27 C value from -20 to 85 C at 1.8 V", 1.0, (
    Line("gain_spread", "sensor gain spread between corners and parts, 5% of the raw drift", 0.19),
    Line("curvature", "resistor, delay and count curvature left after the straight-line correction", 0.20),
    Line("bank_quantization", "bank quantization, half the largest fine step (0.32% at ss_cold)", 0.16),
    Line("head_model", "head model uncertainty, heads at most 5% of R", 0.10),
    Line("correction_gain", "correction gain error left after the trim factor", 0.10),
    Line("sensor_resolution", "sensor resolution, one count at each end of the window", 0.10),
    Line("chopping", "chopping residue and switch charge injection", 0.05),
    Line("ibias", "ibias within 5% of its 27 C value over temperature, through the stack", 0.10),
    Line("comparator_delay", "comparator delay", 0.0,
         carried="its straight part is corrected with the resistor's drift and its bend is in the curvature line"),
    Line("supply", "supply", 0.0, carried="the row is taken at 1.8 V, and supply has a row of its own"),
    Line("margin", "margin", 0.0),
))

SUPPLY = Row("supply", "Supply row, ±0.75% from 1.62 to 1.98 V at 27 C", 0.75, (
    Line("comparator_delay", "comparator delay", 0.20),
    Line("sensor_code", "one fine code from the sensor through the regulator", 0.36),
    Line("mirror_switches", "mirror and switches", 0.05),
    Line("margin", "margin", 0.14),
))

TRIM = Row("trim", "Trim row, ±0.5% of 8.00 MHz at 27 C and 1.8 V", 0.5, (
    Line("half_coarse_step", "half a coarse step", 0.375),
    Line("margin", "margin", 0.125),
))

ROWS = (TEMPERATURE, SUPPLY, TRIM)

# the row's own figure is entered under ROW.row and judged against the row's limit
ROW_FIGURE = "row"


def measured_names():
    names = []
    for row in ROWS:
        names += [f"{row.key}.{line.key}" for line in row.lines if line.measured]
        names.append(f"{row.key}.{ROW_FIGURE}")
    return names


def check_allocations():
    for row in ROWS:
        total = row.allocated_pct()
        if total > row.limit_pct + SLACK:
            raise BudgetError(f"{row.key} row: allocations add to {total:.3f}%, over the row's {row.limit_pct}%")


@dataclass(frozen=True)
class Measurement:
    line: str
    corner: str
    value_pct: float
    run: str


FIELDS = ("line", "corner", "value", "run")


def read_measured(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file of measured contributions")
    try:
        document = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: not a readable TOML file: {error}") from None

    unknown = sorted(set(document) - {"contribution"})
    if unknown:
        raise BudgetError(f"{path}: unknown key {', '.join(unknown)} (entries go in [[contribution]])")
    entries = document.get("contribution")
    if not isinstance(entries, list) or not entries:
        raise BudgetError(f"{path}: holds no [[contribution]] entries")

    known = measured_names()
    carried = {f"{row.key}.{line.key}": line for row in ROWS for line in row.lines if not line.measured}
    measurements, seen = [], set()
    for number, entry in enumerate(entries, 1):
        where = f"{path}: contribution {number}"
        if not isinstance(entry, dict):
            raise BudgetError(f"{where}: not a table")
        if isinstance(entry.get("line"), str):
            where += f" ({entry['line']}, {entry.get('corner', 'no corner')})"

        for field in FIELDS:
            if field not in entry:
                raise BudgetError(f"{where}: {field} is missing")
        extra = sorted(set(entry) - set(FIELDS))
        if extra:
            raise BudgetError(f"{where}: unknown field {', '.join(extra)}")
        for field in ("line", "corner", "run"):
            if not isinstance(entry[field], str) or not entry[field].strip():
                raise BudgetError(f"{where}: {field} must be a non-empty string")

        line = entry["line"]
        if line in carried:
            reason = carried[line].carried or "it is what the other lines leave"
            raise BudgetError(f"{where}: {line} takes no measurement of its own, because {reason}")
        if line not in known:
            raise BudgetError(f"{where}: unknown line {line!r}; known lines are {', '.join(known)}")

        # bool is an int to Python, and nan and inf are legal TOML
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BudgetError(f"{where}: value {value!r} is not a number")
        if not math.isfinite(value):
            raise BudgetError(f"{where}: value {value!r} is not finite")

        key = (line, entry["corner"], entry["run"])
        if key in seen:
            raise BudgetError(f"{where}: repeats an earlier entry of the same line, corner and run")
        seen.add(key)
        measurements.append(Measurement(line, entry["corner"], float(value), entry["run"]))
    return measurements


def worst(measurements):
    """The measurement of largest magnitude, the earlier one on a tie."""
    if not measurements:
        raise BudgetError("no measurements to compare")
    return max(measurements, key=lambda measurement: abs(measurement.value_pct))


def worst_by_line(measurements):
    grouped = {}
    for measurement in measurements:
        grouped.setdefault(measurement.line, []).append(measurement)
    return {line: worst(group) for line, group in grouped.items()}


@dataclass(frozen=True)
class Verdict:
    name: str
    label: str
    allocation_pct: float
    expected: bool
    worst: Measurement = None

    @property
    def within(self):
        if self.worst is None:
            return None
        return abs(self.worst.value_pct) <= self.allocation_pct + SLACK


@dataclass(frozen=True)
class RowVerdict:
    row: Row
    lines: list
    figure: Verdict

    def contributors(self):
        return [verdict for verdict in self.lines if verdict.expected]

    def measured_sum_pct(self):
        """Worst-case sum of the worst measured lines, or None while a line is not measured."""
        found = self.contributors()
        if any(verdict.worst is None for verdict in found):
            return None
        return sum(abs(verdict.worst.value_pct) for verdict in found)

    def measured_rss_pct(self):
        found = self.contributors()
        if any(verdict.worst is None for verdict in found):
            return None
        return math.sqrt(sum(verdict.worst.value_pct ** 2 for verdict in found))


def assess(worsts):
    verdicts = []
    for row in ROWS:
        lines = []
        for line in row.lines:
            name = f"{row.key}.{line.key}"
            lines.append(Verdict(name, line.label, line.allocation_pct, line.measured, worsts.get(name)))
        name = f"{row.key}.{ROW_FIGURE}"
        figure = Verdict(name, "the row as measured, against its limit", row.limit_pct, True, worsts.get(name))
        verdicts.append(RowVerdict(row, lines, figure))
    return verdicts


def missing_lines(verdicts):
    names = []
    for verdict in verdicts:
        names += [line.name for line in [*verdict.lines, verdict.figure] if line.expected and line.worst is None]
    return names


def over_lines(verdicts):
    names = []
    for verdict in verdicts:
        names += [line.name for line in [*verdict.lines, verdict.figure] if line.within is False]
    return names


def percent(value):
    text = f"{value:.4f}".rstrip("0")
    return text + "0" * (2 - len(text.split(".")[1]))


def cells(verdict):
    allocated = percent(verdict.allocation_pct)
    if verdict.worst is not None:
        seen = f"{verdict.worst.corner} ({verdict.worst.run})"
        return [verdict.label, allocated, percent(verdict.worst.value_pct), seen, "yes" if verdict.within else "no"]
    return [verdict.label, allocated, "not measured" if verdict.expected else "", "", ""]


def render(verdicts):
    blocks = []
    for verdict in verdicts:
        row = verdict.row
        table = [["Line", "Allocated, %", "Worst measured, %", "Seen at", "Within"]]
        table += [cells(line) for line in verdict.lines]

        measured_sum, measured_rss = verdict.measured_sum_pct(), verdict.measured_rss_pct()
        table.append(["worst-case sum of the lines, margin included", percent(row.allocated_pct()),
                      "not all measured" if measured_sum is None else percent(measured_sum), "", ""])
        table.append(["root-sum-square of the lines, margin left out", percent(row.rss_pct()),
                      "not all measured" if measured_rss is None else percent(measured_rss), "", ""])
        table.append(cells(verdict.figure))

        text = [f".. list-table:: {row.title}", "   :header-rows: 1", "   :widths: 40 10 10 30 10", ""]
        for first, *others in table:
            text.append(f"   * - {first}")
            text += [f"     - {cell}".rstrip() for cell in others]
        blocks.append("\n".join(text))
    return "\n\n".join(blocks) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m surtick.budget",
                                     description="measured contributions against the error budget")
    parser.add_argument("measured", help="TOML file of [[contribution]] entries")
    parser.add_argument("--partial", action="store_true", help="print lines without a measurement as not measured")
    arguments = parser.parse_args(argv)

    try:
        check_allocations()
        verdicts = assess(worst_by_line(read_measured(arguments.measured)))
        missing = missing_lines(verdicts)
        if missing and not arguments.partial:
            raise BudgetError(f"{arguments.measured}: no measurement of {', '.join(missing)} "
                              "(--partial prints them as not measured)")
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2

    print(render(verdicts), end="")
    over = over_lines(verdicts)
    if over:
        print(f"budget: over the allocation: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
