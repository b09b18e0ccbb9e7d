from pathlib import Path

import pytest

from surtick.kick import main, period_kick

CASES = Path(__file__).parent / "cases"
PERIOD = 125e-9
VDD = 1.8


def clock_edges(periods, first=PERIOD):
    rises, time = [], first
    for period in periods:
        rises.append(time)
        time += period
    rises.append(time)
    return rises


def level_at(time, rises, falls, edge=0.3e-9):
    """Trapezoid through the given rising and falling crossings, starting low."""
    events = sorted([(rise, 1) for rise in rises] + [(fall, 0) for fall in falls])
    value = 0.0
    for moment, high in events:
        if time < moment - edge / 2:
            break
        target = VDD if high else 0.0
        if time < moment + edge / 2:
            fraction = (time - moment + edge / 2) / edge
            return value + (target - value) * fraction
        value = target
    return value


def write_run(path, periods, ring_on=None, ring_off=None, edge=0.3e-9):
    """A wrdata file of clock and ring_en, sampled at every corner of both trapezoids."""
    rises = clock_edges(periods)
    falls = [rise + period / 2 for rise, period in zip(rises, periods)]
    ring_rises = [] if ring_on is None else [ring_on]
    ring_falls = [] if ring_off is None else [ring_off]
    moments = rises + falls + ring_rises + ring_falls
    corners = {moment + side * edge / 2 for moment in moments for side in (-1, 1)}
    times = sorted(corners | {0.0, rises[-1] + PERIOD / 4})
    rows = []
    for time in times:
        clock = level_at(time, rises, falls, edge)
        ring_en = level_at(time, ring_rises, ring_falls, edge)
        rows.append(f"{time:.12e} {clock:.6e} {time:.12e} {ring_en:.6e}\n")
    path.write_text("".join(rows))
    return rises


def figure(path, capsys, *options):
    assert main([str(path), "--vdd", str(VDD), *options]) == 0
    output = capsys.readouterr().out
    return float(output.split("=")[1])


def test_single_lengthened_period(tmp_path, capsys):
    periods = [PERIOD] * 24
    periods[8] = PERIOD * 1.004
    rises = clock_edges(periods)
    path = tmp_path / "kick.txt"
    write_run(path, periods, ring_on=rises[8] + 40e-9, ring_off=rises[16] + 40e-9)
    assert figure(path, capsys) == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.997, 1.006), (1.006, 0.997)])
def test_larger_of_short_and_long_period(tmp_path, capsys, first, second):
    periods = [PERIOD] * 24
    periods[8] = PERIOD * first
    periods[16] = PERIOD * second
    rises = clock_edges(periods)
    path = tmp_path / "kick.txt"
    write_run(path, periods, ring_on=rises[8] + 40e-9, ring_off=rises[16] + 40e-9)
    assert figure(path, capsys) == pytest.approx(0.6, abs=0.01)


def test_steady_clock_reads_near_zero():
    rises = clock_edges([PERIOD] * 20)
    kick = period_kick(rises, rises[8] + 40e-9, rises[14] + 40e-9)
    assert kick.deviation_pct == pytest.approx(0.0, abs=1e-9)
    assert kick.steady_s == pytest.approx(PERIOD)


def test_period_before_the_steady_window_is_not_judged():
    periods = [PERIOD] * 20
    periods[1] = PERIOD * 1.2
    rises = clock_edges(periods)
    assert period_kick(rises, rises[8] + 40e-9, rises[14] + 40e-9).deviation_pct == pytest.approx(0.0, abs=1e-9)


def test_swapped_ring_en_edges_fail(tmp_path, capsys):
    periods = [PERIOD] * 24
    rises = clock_edges(periods)
    path = tmp_path / "kick.txt"
    write_run(path, periods, ring_on=rises[8] + 40e-9, ring_off=rises[16] + 40e-9)
    swapped = []
    for line in path.read_text().splitlines():
        words = line.split()
        words[3] = f"{VDD - float(words[3]):.6e}"
        swapped.append(" ".join(words) + "\n")
    path.write_text("".join(swapped))
    assert main([str(path), "--vdd", str(VDD)]) == 2
    assert "starts high" in capsys.readouterr().err


def test_ring_en_never_rising_fails(tmp_path, capsys):
    path = tmp_path / "kick.txt"
    write_run(path, [PERIOD] * 24)
    assert main([str(path), "--vdd", str(VDD)]) == 2
    assert "never rose" in capsys.readouterr().err


def test_quiet_run_gives_the_noise_floor(tmp_path, capsys):
    path = tmp_path / "kick.txt"
    rises = write_run(path, [PERIOD] * 24)
    assert figure(path, capsys, "--quiet-from", str(rises[8] + 40e-9)) == pytest.approx(0.0, abs=0.01)


def test_run_cut_before_ring_en_fell_fails(tmp_path, capsys):
    periods = [PERIOD] * 14
    rises = clock_edges(periods)
    path = tmp_path / "kick.txt"
    write_run(path, periods, ring_on=rises[8] + 40e-9)
    assert main([str(path), "--vdd", str(VDD)]) == 2
    assert "never fell" in capsys.readouterr().err


def test_run_cut_just_after_ring_en_fell_fails(tmp_path, capsys):
    periods = [PERIOD] * 17
    rises = clock_edges(periods)
    path = tmp_path / "kick.txt"
    write_run(path, periods, ring_on=rises[8] + 40e-9, ring_off=rises[16] + 40e-9)
    assert main([str(path), "--vdd", str(VDD)]) == 2
    assert "after" in capsys.readouterr().err


def test_too_few_steady_periods_fail(tmp_path, capsys):
    periods = [PERIOD] * 24
    rises = clock_edges(periods)
    path = tmp_path / "kick.txt"
    write_run(path, periods, ring_on=rises[2] + 40e-9, ring_off=rises[16] + 40e-9)
    assert main([str(path), "--vdd", str(VDD)]) == 2
    assert "before" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["kick_cut_mid_row.txt", "kick_garbled.txt", "kick_swapped_rows.txt"])
def test_broken_files_fail(name, capsys):
    assert main([str(CASES / name), "--vdd", str(VDD)]) == 2
    assert capsys.readouterr().err.startswith("kick: ")


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt"), "--vdd", str(VDD)]) == 2
    assert "no such waveform file" in capsys.readouterr().err
