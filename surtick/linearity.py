"""Command bench for a design run: every trim and every fine code of the
extracted banks, from one ramp run that toggles each bank bit alone.

A side's ramp time is the sum of its bits' shares, so each code's period
follows from the bits' steps; DNL and INL are in steps of the mean step of
the bank, at code 32 (coarse) or the typical trim (fine)."""

import sys

from . import blocks
from .design import rtl_parameter
from .model import TARGET_HALF_PERIOD
from .spice import BIAS, Setup, SimulationError


def profile(steps):
    """DNL and INL (in mean steps) of a binary bank from its bit steps (s)."""
    bits = len(steps)
    values = [sum(steps[bit] for bit in range(bits) if (code >> bit) & 1) for code in range(1 << bits)]
    mean = (values[-1] - values[0]) / ((1 << bits) - 1)
    dnl = [(values[code] - values[code - 1]) / mean - 1 for code in range(1, 1 << bits)]
    inl = [(values[code] - values[0]) / mean - code for code in range(1 << bits)]
    return mean, dnl, inl


def main():
    try:
        setup = Setup.from_environment()
        trim = rtl_parameter("T0")
        base = (trim, 32)
        configs = [base] + [(trim, 32 ^ (1 << bit)) for bit in range(6)] + [(trim ^ (1 << bit), 32) for bit in range(8)]
        (first, slope), = blocks.ramp_times(setup, "ramp_first", [base], 1.6 * TARGET_HALF_PERIOD)
        delay, _ = blocks.loop_delay(setup, BIAS / slope, 27.0, 1.8)
        # the top coarse bit lengthens the ramp by about 70%, so the phases swap late; the
        # ramp node's start then sits a little lower than in the oscillator for every config alike
        ramps = blocks.ramp_times(setup, "ramp_bits", configs, 1.8 * (first + delay))
    except SimulationError as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        return 1
    reference = ramps[0][0]
    fine = [(1 if not (32 >> bit) & 1 else -1) * (ramps[1 + bit][0] - reference) for bit in range(6)]
    coarse = [(1 if not (trim >> bit) & 1 else -1) * (ramps[7 + bit][0] - reference) for bit in range(8)]
    half = reference + delay
    for name, steps in (("fine", fine), ("coarse", coarse)):
        mean, dnl, inl = profile(steps)
        worst_dnl = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
        worst_inl = max(range(len(inl)), key=lambda index: abs(inl[index]))
        for code, value in enumerate(dnl, start=1):
            print(f"{name} {code - 1} to {code}: dnl {value:+.3f}, inl {inl[code]:+.3f}", file=sys.stderr)
        print(f"{name}_step_pct = {mean / half * 100:.4f}")
        print(f"{name}_dnl_lsb = {dnl[worst_dnl]:.4f}")
        print(f"{name}_dnl_code = {worst_dnl + 1}")
        print(f"{name}_inl_lsb = {inl[worst_inl]:.4f}")
        print(f"{name}_inl_code = {worst_inl}")
    print(f"nominal_half_period_ns = {half * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
