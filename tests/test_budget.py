import math
from pathlib import Path

import pytest

from surtick.budget import (ROWS, SUPPLY, TEMPERATURE, TRIM, BudgetError, Measurement, assess, check_allocations,
                            main, measured_names, missing_lines, over_lines, read_measured, worst, worst_by_line)

CASES = Path(__file__).parent / "cases"


def entry(line, corner, value, run="case"):
    return f'[[contribution]]\nline = "{line}"\ncorner = "{corner}"\nvalue = {value}\nrun = "{run}"\n\n'


def by_name(verdicts):
    return {line.name: line for verdict in verdicts for line in [*verdict.lines, verdict.figure]}


def test_allocations_by_hand():
    # 0.19 + 0.20 + 0.16 + 4 x 0.10 + 0.05, margin 0
    assert TEMPERATURE.allocated_pct() == pytest.approx(1.00)
    assert TEMPERATURE.rss_pct() == pytest.approx(math.sqrt(0.1442))
    assert SUPPLY.allocated_pct() == pytest.approx(0.75)
    assert SUPPLY.rss_pct() == pytest.approx(math.sqrt(0.04 + 0.1296 + 0.0025))
    assert TRIM.allocated_pct() == pytest.approx(0.5)
    assert TRIM.rss_pct() == pytest.approx(0.375)
    check_allocations()


def test_known_answer():
    verdicts = assess(worst_by_line(read_measured(CASES / "budget_measured.toml")))
    lines = by_name(verdicts)

    assert lines["supply.comparator_delay"].worst.value_pct == -0.15
    assert lines["supply.comparator_delay"].worst.corner == "ss_cold"
    assert lines["supply.sensor_code"].worst.corner == "tt"
    assert lines["supply.mirror_switches"].worst.value_pct == 0.04
    assert lines["temperature.ibias"].worst.corner == "ss_cold"
    assert lines["trim.row"].worst.value_pct == -0.177

    # 0.15 + 0.30 + 0.04, and the root of 0.0225 + 0.09 + 0.0016
    supply = verdicts[1]
    assert supply.measured_sum_pct() == pytest.approx(0.49)
    assert supply.measured_rss_pct() == pytest.approx(math.sqrt(0.1141))
    assert verdicts[0].measured_sum_pct() is None
    assert verdicts[2].measured_sum_pct() == pytest.approx(0.40)

    assert lines["supply.row"].within and lines["trim.row"].within and lines["temperature.row"].within
    assert over_lines(verdicts) == ["temperature.ibias", "trim.half_coarse_step"]
    assert missing_lines(verdicts) == ["temperature.gain_spread", "temperature.curvature",
                                       "temperature.bank_quantization", "temperature.head_model",
                                       "temperature.correction_gain", "temperature.sensor_resolution",
                                       "temperature.chopping"]


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3), (-0.5, 0.3), (0.3, -0.5)])
def test_worst_in_both_orders(first, second):
    found = worst([Measurement("supply.row", "a", first, "case"), Measurement("supply.row", "b", second, "case")])
    assert abs(found.value_pct) == 0.5
    assert found.corner == ("a" if abs(first) == 0.5 else "b")


@pytest.mark.parametrize("order", [(0.829, 0.751), (0.751, 0.829)])
def test_worst_in_both_orders_from_a_file(tmp_path, order):
    path = tmp_path / "measured.toml"
    path.write_text(entry("temperature.ibias", "low", order[0]) + entry("temperature.ibias", "high", order[1]))
    found = worst_by_line(read_measured(path))["temperature.ibias"]
    assert (found.value_pct, found.corner) == (0.829, "low" if order[0] == 0.829 else "high")


def test_cli_partial_prints_the_table(capsys):
    assert main([str(CASES / "budget_measured.toml"), "--partial"]) == 1
    out, err = capsys.readouterr()
    assert out.count(".. list-table::") == len(ROWS)
    assert "   * - ibias within 5% of its 27 C value over temperature, through the stack\n" \
           "     - 0.10\n     - 0.829\n     - ss_cold (case)\n     - no\n" in out
    assert "     - not measured\n" in out
    assert "temperature.ibias, trim.half_coarse_step" in err


def test_cli_without_partial_fails_on_unmeasured_lines(capsys):
    assert main([str(CASES / "budget_measured.toml")]) == 2
    err = capsys.readouterr().err
    assert "budget_measured.toml: no measurement of temperature.gain_spread" in err


def test_complete_set_within_passes(tmp_path, capsys):
    path = tmp_path / "complete.toml"
    path.write_text("".join(entry(name, "tt", 0.01) for name in measured_names()))
    assert main([str(path)]) == 0
    assert "not measured" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.toml"), "--partial"]) == 2
    assert "absent.toml: no such file" in capsys.readouterr().err


def test_garbled_file_fails():
    with pytest.raises(BudgetError, match="budget_garbled.toml: not a readable TOML file"):
        read_measured(CASES / "budget_garbled.toml")


@pytest.mark.parametrize("second, message", [
    (entry("temperature.drift", "tt", 0.2), "unknown line 'temperature.drift'"),
    (entry("temperature.margin", "tt", 0.2), "takes no measurement of its own"),
    (entry("temperature.supply", "tt", 0.2), "takes no measurement of its own"),
    (entry("supply.row", "tt", '"0.2"'), "value '0.2' is not a number"),
    (entry("supply.row", "tt", "true"), "value True is not a number"),
    (entry("supply.row", "tt", "nan"), "not finite"),
    ('[[contribution]]\nline = "supply.row"\ncorner = "tt"\nrun = "case"\n', "value is missing"),
    (entry("supply.row", "", 0.2), "corner must be a non-empty string"),
    (entry("supply.row", "ss_cold", 0.2) + 'note = "x"\n', "unknown field note"),
])
def test_bad_entry_names_file_and_entry(tmp_path, second, message):
    path = tmp_path / "measured.toml"
    path.write_text(entry("supply.row", "ff_hot", 0.1) + second)
    with pytest.raises(BudgetError, match=f"measured.toml: contribution 2 .*{message}"):
        read_measured(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("# nothing yet\n")
    with pytest.raises(BudgetError, match="holds no"):
        read_measured(path)


def test_recorded_figures_read():
    recorded = read_measured(Path(__file__).parent.parent / "doc" / "budget_measured.toml")
    assert {measurement.line for measurement in recorded} <= set(measured_names())
