import math
from pathlib import Path

import pytest

from surtick.measure import MeasureError, clock_figures, main, read_waveform, worst_deviation_pct

CASES = Path(__file__).parent / "cases"


def square(period, duty, count, edge=0.5e-9, swing=1.8, step=0.25e-9):
    """Trapezoid clock starting low, first rising edge at one period."""
    times, values = [], []
    time = 0.0
    end = (count + 1.5) * period
    while time <= end:
        phase = (time % period) / period
        high = duty * period
        inside = phase * period
        if inside < edge:
            value = swing * inside / edge
        elif inside < high:
            value = swing
        elif inside < high + edge:
            value = swing * (1 - (inside - high) / edge)
        else:
            value = 0.0
        times.append(time)
        values.append(value if time >= period else 0.0)
        time += step
    return times, values


def write(path, times, values):
    path.write_text("".join(f"{t:.9e} {v:.6e}\n" for t, v in zip(times, values)))
    return path


def test_known_period():
    times, values = square(125e-9, 0.5, 8)
    figures = clock_figures(times, values, 0.9, 4)
    assert figures.frequency_hz == pytest.approx(8e6, rel=1e-4)
    assert figures.duty == pytest.approx(0.5, abs=1e-3)


def test_duty_follows_the_rising_edge():
    times, values = square(125e-9, 0.3, 8)
    figures = clock_figures(times, values, 0.9, 4)
    assert figures.duty == pytest.approx(0.3, abs=2e-3)
    inverted = [1.8 - value for value in values]
    assert clock_figures(times, inverted, 0.9, 4).duty == pytest.approx(0.7, abs=2e-3)


def alternating(first, second, count):
    times, values, time = [0.0], [0.0], 0.0
    for index in range(count):
        period = first if index % 2 == 0 else second
        for fraction, value in ((0.0, 0.0), (0.004, 1.8), (0.5, 1.8), (0.504, 0.0)):
            times.append(time + period + fraction * period)
            values.append(value)
        time += period
    return times, values


def test_unequal_periods_in_both_orders():
    one = clock_figures(*alternating(120e-9, 130e-9, 10), 0.9, 4)
    other = clock_figures(*alternating(130e-9, 120e-9, 10), 0.9, 4)
    assert one.frequency_hz == pytest.approx(8e6, rel=1e-9)
    assert other.frequency_hz == pytest.approx(8e6, rel=1e-9)
    assert one.periods_s[0] == pytest.approx(other.periods_s[1])
    assert one.periods_s[0] != pytest.approx(other.periods_s[0])


def test_worst_deviation_in_both_orders():
    assert worst_deviation_pct([8.08e6, 7.96e6], 8e6) == pytest.approx(1.0)
    assert worst_deviation_pct([7.96e6, 8.08e6], 8e6) == pytest.approx(1.0)
    assert worst_deviation_pct([7.92e6, 8.04e6], 8e6) == pytest.approx(1.0)
    assert worst_deviation_pct([8.04e6, 7.92e6], 8e6) == pytest.approx(1.0)


def test_truncated_waveform_fails():
    times, values = square(125e-9, 0.5, 3)
    with pytest.raises(MeasureError, match="full periods"):
        clock_figures(times, values, 0.9, 4)


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "clock.txt", *square(125e-9, 0.5, 8))
    times, values = read_waveform(path)
    assert clock_figures(times, values, 0.9, 4).frequency_hz == pytest.approx(8e6, rel=1e-4)


def test_cli_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "clock.txt", *square(250e-9, 0.5, 8))
    assert main([str(path), "--level", "0.9", "--prefix", "osc."]) == 0
    text = capsys.readouterr().out
    assert "osc.freq_mhz = 4.000" in text


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt"), "--level", "0.9"]) == 2
    assert "no such waveform file" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["clock_cut_mid_row.txt", "clock_garbled.txt"])
def test_broken_files_fail(name):
    with pytest.raises(MeasureError):
        times, values = read_waveform(CASES / name)
        clock_figures(times, values, 0.9, 1)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 0\n1e-9 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_waveform(path)
