"""Oscillator and sensor runs for the command benches, measured with surtick.measure."""

from .measure import MeasureError, clock_figures, crossings, read_waveform
from .design import rtl_parameter
from .spice import BIAS, SimulationError, bench_drive, logic_sources, run, top_body

# the third period after en is within 0.003% of the settled one at every corner
SETTLE = 0.35e-6
PERIODS = 2
TARGET_PERIOD = 125e-9
# the trimmed period spreads by about +-40% in coarse steps between corners
PERIOD_SPREAD = 1.5


def expected_period(trim):
    """Longest period that a trim code can give at any corner, fine code 32."""
    n0, t0 = rtl_parameter("N0"), rtl_parameter("T0")
    return TARGET_PERIOD * (n0 + trim) / (n0 + t0) * PERIOD_SPREAD


def oscillator(setup, name, trim, code, temp, vdd, bias=BIAS, period=None):
    """Frequency (Hz) of clk_out over the last 2 periods after 0.35 us, ring off.

    The run lasts 1.5 periods longer than the measurement needs, at the period
    that the caller expects or at the longest that the trim code can give."""
    stop = SETTLE + (PERIODS + 1.5) * (period or expected_period(trim))
    body = top_body(trim, code, bias=bias)
    wave_file = run(setup, name, body, temp, vdd, f"{stop:.4e}", ["v(clk_out)"], "0.5n")
    try:
        times, clock = read_waveform(wave_file)
        return clock_figures(times, clock, vdd / 2, PERIODS, SETTLE).frequency_hz
    except MeasureError as error:
        raise SimulationError(f"{wave_file}: {error}") from None


def sensor(setup, name, temp, vdd, bias=BIAS, span=0.5e-6):
    """Ring frequency (Hz) of the sensing path alone, with the bias mirror
    that feeds its stack, after the regulator has settled."""
    body = "\n".join([
        bench_drive(bias),
        logic_sources({"en": 1, "ring_en": 1}),
        "x_bias vdd vdds 0 ibias en ring_en ia ib pbias pcasc istack bias_mirror",
        "x_regulator vdds 0 istack ring_en vreg sense_regulator",
        "x_ring vdds 0 vreg ring_en ring_clk sense_ring",
        "* oscillator currents into 29.5 kohm, the ring into the counter's input",
        "x_load_a ia 0 sky130_fd_pr__res_generic_po w=1 l=612",
        "x_load_b ib 0 sky130_fd_pr__res_generic_po w=1 l=612",
        "x_ring_load ring_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1",
    ])
    # the ring's frequency settles within 0.01% by 0.2 us at tt
    start = 0.25e-6
    wave_file = run(setup, name, body, temp, vdd, f"{start + span:.4e}", ["v(ring_clk)"], "0.2n")
    try:
        times, ring = read_waveform(wave_file)
        rises = [time for time in crossings(times, ring, vdd / 2, True) if time >= start]
        if len(rises) < 20:
            raise MeasureError(f"the ring made {len(rises)} rising edges after {start * 1e6:.1f} us")
        return (len(rises) - 1) / (rises[-1] - rises[0])
    except MeasureError as error:
        raise SimulationError(f"{wave_file}: {error}") from None
