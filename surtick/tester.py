"""Tester procedure at 27 C and 1.8 V: coarse trim, then the stored ring count."""

TARGET_HZ = 8.0e6
TRIM_CODES = range(256)
COUNT_CODES = range(4096)
MID_CODE = 32


class SearchError(RuntimeError):
    pass


def trim_search(frequency_at, corner, target_hz=TARGET_HZ, first=128, spread=16):
    """Trim code whose frequency (fine code 32) lies nearest the target.

    frequency_at(trim) runs the oscillator; frequency falls as trim adds
    capacitance. Secant steps on the period, which is close to linear in
    trim, start from `first` and `first + spread`. Returns (trim, frequency,
    every measured point).
    """
    low, high = TRIM_CODES[0], TRIM_CODES[-1]
    measured = {}

    def measure(code):
        if code not in measured:
            measured[code] = frequency_at(code)
        return measured[code]

    def bracket():
        fast = [code for code, value in measured.items() if value >= target_hz]
        slow = [code for code, value in measured.items() if value < target_hz]
        if fast and slow and min(slow) - max(fast) == 1:
            return max(fast), min(slow)
        return None

    measure(first)
    measure(first + spread if first + spread <= high else first - spread)
    while not bracket():
        near = sorted(measured, key=lambda code: abs(1 / measured[code] - 1 / target_hz))[:2]
        one, two = sorted(near)
        slope = (1 / measured[two] - 1 / measured[one]) / (two - one)
        guess = round(one + (1 / target_hz - 1 / measured[one]) / slope) if slope > 0 else None
        if guess is None or guess < low:
            if measure(low) < target_hz:
                raise SearchError(f"{corner}: trim search ran off the bottom of its range at trim {low} "
                                  f"({measured[low] / 1e6:.4f} MHz is below the target)")
            guess = max(guess or low, low)
        if guess > high:
            if measure(high) > target_hz:
                raise SearchError(f"{corner}: trim search ran off the top of its range at trim {high} "
                                  f"({measured[high] / 1e6:.4f} MHz is above the target)")
            guess = high
        if guess in measured:
            # step next to the measured code on the target's side
            guess += 1 if measured[guess] >= target_hz else -1
        if len(measured) > 24:
            raise SearchError(f"{corner}: trim search did not converge by trim {guess}")
        measure(min(max(guess, low), high))

    best = min(bracket(), key=lambda code: abs(measured[code] - target_hz))
    return best, measured[best], dict(sorted(measured.items()))


def count_search(code_at, slope, corner, first=2048):
    """Stored count for which calibration at 27 C returns mid-scale.

    code_at(estimate) runs one calibration with count27 = estimate at the
    design slope and returns the code. The estimate moves against the code's
    offset from 32, by the slope's sign, until the code reads 32; then both
    edges of the band that reads 32 are found and their midpoint is stored.
    A slope of zero cannot find the count.
    """
    if slope == 0:
        raise SearchError(f"{corner}: slope 0 leaves the code at 32 for every count")
    direction = 1 if slope > 0 else -1
    calls = {}

    def code(estimate):
        if estimate not in COUNT_CODES:
            raise SearchError(f"{corner}: count search ran off its range at estimate {estimate}")
        if estimate not in calls:
            calls[estimate] = code_at(estimate)
        return calls[estimate]

    # with a positive slope a code above 32 means the count lies above the estimate
    estimate = first
    step = 256
    last_side = None
    while code(estimate) != MID_CODE:
        side = direction if code(estimate) > MID_CODE else -direction
        if last_side is not None and side != last_side:
            step = max(step // 2, 1)
        last_side = side
        estimate += side * step

    low = band_edge(code, estimate, -1)
    high = band_edge(code, estimate, 1)
    return (low + high) // 2, (low, high), len(calls)


def band_edge(code, inside, way):
    """Last estimate reading 32 on one side of inside: doubling steps, then bisection."""
    step = 1
    while code(inside + way * step) == MID_CODE:
        inside += way * step
        step *= 2
    outside = inside + way * step
    while abs(outside - inside) > 1:
        middle = (inside + outside) // 2
        if code(middle) == MID_CODE:
            inside = middle
        else:
            outside = middle
    return inside
