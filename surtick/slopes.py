"""The two-slope pin pair whose worst drift over temperature is least over a
set of parts, predicted from the cal bench's records (cal.json): slopes.py
FOLDER..., each searched for records.

A part's calibrated frequency at a code is its raw frequency moved by the
fine bits' shares of the half period, and its codes follow the controller's
arithmetic at count and count + 1, with the stored count found by the
tester's count search at each pair. The cal bench then runs the chosen pair
on transistors."""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .design import DESIGN_SLOPE
from .tester import MID_CODE, SearchError, count_search

COLD, NOMINAL, HOT = "-20C_1.8V", "27C_1.8V", "85C_1.8V"
LABELS = (COLD, NOMINAL, HOT)
SLOPES = range(40, 131)
# a pin moved by this many LSB must keep the worst drift
MARGIN = 1


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    trim: int
    count27: int
    n0: int
    t0: int
    counts: dict
    raw_hz: dict
    shares: tuple
    calibrated_hz: dict

    def change(self, code):
        """The half period's change from code 32, as a share, by the model's fine bits."""
        return sum((((code >> bit) & 1) - ((MID_CODE >> bit) & 1)) * share for bit, share in enumerate(self.shares))

    @property
    def gain(self):
        """The oscillator's fine steps against the model's: the block runs hold the loop
        delay at the base code, while on transistors it grows with the side's
        capacitance, so the record's own transistor runs scale the shares."""
        points = [(self.raw_hz[label] / measured - 1, self.change(code)) for label, code, measured in self.runs()
                  if code != MID_CODE]
        if not points:
            raise RecordError(f"{self.name}: the record holds no transistor run off code 32")
        return sum(run * model for run, model in points) / sum(model * model for _, model in points)

    def runs(self):
        for key, measured in self.calibrated_hz.items():
            label, code = key.rsplit(" ", 1)
            if label in LABELS:
                yield label, int(code), measured

    def frequency(self, label, code, leave_out=None):
        """Calibrated frequency (Hz) at a code: a transistor run at that code, or
        the nearest run moved by the scaled fine bits. Every code away from 32
        runs about 0.06% slower than the bits predict from code 32, so a run on
        the same side of 32 is preferred."""
        measured = {MID_CODE: self.raw_hz[label]} | {run: value for at, run, value in self.runs() if at == label}
        measured.pop(leave_out, None)
        if code in measured:
            return measured[code]
        anchor = min(measured, key=lambda run: (abs(run - code), (run >= MID_CODE) != (code >= MID_CODE), run))
        return measured[anchor] * (1 + self.gain * self.change(anchor)) / (1 + self.gain * self.change(code))


def read_part(path):
    try:
        content = json.loads(Path(path).read_text())
        part = Part(
            name=f"{content['corner']}" + (f" seed {content['seed']}" if content["seed"] else ""),
            trim=int(content["trim"]), count27=int(content["count27"]), n0=int(content["n0"]), t0=int(content["t0"]),
            counts={label: int(content["counts"][label]) for label in LABELS},
            raw_hz={label: float(content["raw_hz"][label]) for label in LABELS},
            shares=tuple(float(value) for value in content["fine_bit_share"]),
            calibrated_hz={key: float(value) for key, value in content["calibrated_hz"].items()})
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: not a cal record ({error!r})") from None
    if len(part.shares) != 6 or any(not math.isfinite(value) or value <= 0 for value in part.raw_hz.values()):
        raise RecordError(f"{path}: needs six fine bit shares and positive raw frequencies")
    part.gain
    return part


def code(count, count27, slope, slope_hot, trim, n0, t0):
    """The controller's code: round half up of the correction, clamped to the bank."""
    difference = count - count27
    gain = slope_hot if difference < 0 else slope
    numerator = gain * difference * (n0 + trim)
    denominator = 256 * (n0 + t0)
    return min(max(MID_CODE + (2 * numerator + denominator) // (2 * denominator), 0), 63)


def codes(part, slope, slope_hot):
    """Stored count and each temperature's codes at count and count + 1."""
    def arithmetic(count, count27):
        return code(count, count27, slope, slope_hot, part.trim, part.n0, part.t0)

    count27, _, _ = count_search(lambda estimate: arithmetic(part.counts[NOMINAL], estimate), slope, part.name)
    return count27, {label: [arithmetic(part.counts[label] + extra, count27) for extra in (0, 1)] for label in LABELS}


def drift_pct(part, slope, slope_hot):
    """Worst |f/f(27 C) - 1| at -20, 27 and 85 C, each at both codes, against
    27 C at the count that the stored count was found with."""
    _, found = codes(part, slope, slope_hot)
    reference = part.frequency(NOMINAL, found[NOMINAL][0])
    return max(abs(part.frequency(label, value) / reference - 1) for label in LABELS for value in found[label]) * 100


def best_side(part, label):
    """The slope (LSB, 0.25 steps) that calibrates one side alone, from the
    linear fine step as the cal bench's best_slope takes it."""
    fine_step = -sum(part.shares) / 63
    wanted = (part.raw_hz[NOMINAL] / part.raw_hz[label] - 1) / fine_step
    per_lsb = (part.counts[label] - part.count27) * (part.n0 + part.trim) / (part.n0 + part.t0) / 256
    return round(wanted / per_lsb * 4) / 4


def prediction_error_pct(part):
    """Largest error of each transistor run off code 32 against its prediction from the others."""
    return max(abs(part.frequency(label, code, leave_out=code) / measured - 1) * 100
               for label, code, measured in part.runs() if code != MID_CODE)


def choose(parts, slopes=SLOPES, margin=MARGIN):
    """The pair whose worst drift stays least when either pin moves by up to
    margin LSB, so that the choice sits inside a plateau of equal codes and
    not on its edge; then the pair whose own drifts, sorted from the worst,
    are least, then the pair nearest the parts' mean best slopes. Returns
    (slope, slope_hot, worst drift at the pair, worst drift within the margin)."""
    if not parts:
        raise RecordError("no parts to choose over")
    slopes = list(slopes)
    if len(slopes) <= 2 * margin:
        raise RecordError(f"{len(slopes)} slopes leave no pair inside a margin of {margin}")
    drifts = {}
    for slope in slopes:
        for slope_hot in slopes:
            try:
                drifts[(slope, slope_hot)] = sorted((round(drift_pct(part, slope, slope_hot), 9) for part in parts),
                                                    reverse=True)
            except SearchError:
                drifts[(slope, slope_hot)] = [math.inf]
    centre = [sum(best_side(part, label) for part in parts) / len(parts) for label in (COLD, HOT)]
    inner = slopes[margin:-margin] if margin else slopes
    best = None
    for slope in inner:
        for slope_hot in inner:
            around = max(drifts[(slope + one, slope_hot + other)][0] for one in range(-margin, margin + 1)
                         for other in range(-margin, margin + 1))
            key = (around, drifts[(slope, slope_hot)], math.hypot(slope - centre[0], slope_hot - centre[1]),
                   slope, slope_hot)
            if best is None or key < best:
                best = key
    around, own, _, slope, slope_hot = best
    if math.isinf(around):
        raise RecordError("no pair could store a count for every part")
    return slope, slope_hot, own[0], around


def main(argv):
    if not argv:
        print("usage: python3 -m surtick.slopes FOLDER...", file=sys.stderr)
        return 2
    try:
        paths = sorted(path for folder in argv for path in Path(folder).rglob("cal.json"))
        if not paths:
            raise RecordError(f"no cal.json under {', '.join(argv)}")
        parts = [read_part(path) for path in paths]
        slope, slope_hot, worst, around = choose(parts)
    except RecordError as error:
        print(f"slopes: {error}", file=sys.stderr)
        return 1
    print(f"part | trim | count27 | best cold / hot | single {DESIGN_SLOPE} | pair | prediction error, %")
    for part in parts:
        print(f"{part.name} | {part.trim} | {part.count27} | {best_side(part, COLD):.2f} / {best_side(part, HOT):.2f} | "
              f"{drift_pct(part, DESIGN_SLOPE, DESIGN_SLOPE):.3f} | {drift_pct(part, slope, slope_hot):.3f} | "
              f"{prediction_error_pct(part):.3f}")
    print(f"slope = {slope}")
    print(f"slope_hot = {slope_hot}")
    print(f"worst_drift_pct = {worst:.4f}")
    print(f"worst_drift_within_margin_pct = {around:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
