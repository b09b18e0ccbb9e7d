import subprocess

import pytest

from surtick import model, track
from surtick.spice import ROOT, SimulationError
from surtick.track import Command, RecordError, held, judge, parse, plan, schedule_text

RTL = ["rtl/surtick_pkg.sv", "rtl/surtick_code.sv", "rtl/surtick_ctrl.sv", "rtl/surtick_model.sv",
       "benches/model_tb.sv"]


def test_plan_known_answer():
    commands = plan()
    conditions = [command for command in commands if command.kind == "condition"]
    assert commands[:2] == [Command("condition", -20.0, 1.8), Command("calibrate")]
    assert [command.kind for command in commands].count("calibrate") == 1
    # 105 K up and down, 25 + 50 + 50 supply steps and the 0.18 V step, after the first condition
    assert len(conditions) == 1 + 2 * 105 + 125 + 1
    assert max(command.temp for command in conditions) == 85.0
    assert {command.vdd for command in conditions} >= {1.62, 1.98}
    assert conditions[-2:] == [Command("condition", -20.0, 1.62), Command("condition", -20.0, 1.8)]
    assert [name for name, _, _ in held(commands)] == ["cold_start", "rising_27C", "hot", "falling_27C", "cold_end",
                                                     "high_supply", "low_supply", "supply_step"]
    assert ("rising_27C", 27.0, 1.8) in held(commands)
    intervals = [command.kind for command in commands].count("interval")
    assert intervals == 8 * track.HOLD_INTERVALS + 2 * 105 + 126


def test_plan_with_pulses_calibrates_every_interval():
    commands = plan(pulses=True)
    assert "interval" not in {command.kind for command in commands}
    assert [command.kind for command in commands].count("calibrate") == 1 + 8 * track.HOLD_INTERVALS + 2 * 105 + 126


def test_schedule_text_known_answer():
    commands = [Command("condition", 27.0, 1.8), Command("calibrate"), Command("interval"),
                Command("mark", 27.0, 1.8, "hot"), Command("mark", 27.0, 1.8, "end")]
    text = schedule_text(commands, lambda temp, vdd: (29500.0, 1.001, 4.8e-9, 7.0e7))
    assert text == ("condition 2.950000e+04 1.00100000 4.800000e-09 7.000000e+07\ncalibrate\ninterval\n"
                    "mark hot\nmark end\n")


def small_schedule():
    return [Command("condition", 27.0, 1.8), Command("calibrate"), Command("mark", 27.0, 1.8, "steady"),
            Command("calibrate"), Command("mark", 27.0, 1.8, "end"), Command("condition", 28.0, 1.8),
            Command("calibrate")]


def record_text(periods_ns, codes, condition_at=10, latch_after=2, marks=((3, "steady"), (8, "end"))):
    """A record with one edge for each period, the first calibration latched
    after latch_after edges and the second condition applied before the edge
    condition_at."""
    lines, time = ["c 0.0"], 0.0
    for index, (span, code) in enumerate(zip(periods_ns, codes)):
        if index == condition_at:
            lines.append(f"c {time:.6f}")
        for mark_index, name in marks:
            if index == mark_index:
                lines.append(f"m {time:.6f} {name}")
        time += span
        lines.append(f"e {time:.6f} {code}")
        if index == latch_after:
            lines.append(f"r {time:.6f} 300 {code}")
    lines.append(f"end {time + 1:.6f}")
    return "\n".join(lines) + "\n"


def flat_period(_, code):
    return (125 + 0.3 * (code - 32)) * 1e-9


def test_judge_known_answer():
    spans = [125.0] * 6 + [125.3] * 6
    codes = [32] * 6 + [33] * 6
    text = record_text(spans, codes)
    figures = judge(parse(text), small_schedule(), flat_period, 8e6, {"steady": {32, 33}})
    assert figures.error_pct == pytest.approx(0.3 / 125.3 * 100, rel=1e-6)
    assert figures.step_lsb == pytest.approx(1.0, rel=1e-6)
    assert figures.misses == []
    assert [row[3] for row in figures.rows] == [33, 33]


@pytest.mark.parametrize("spans", [[125.0] * 5 + [126.0] + [125.0] * 6, [125.0] * 8 + [126.0] + [125.0] * 3])
def test_judge_picks_the_worst_period_wherever_it_is(spans):
    figures = judge(parse(record_text(spans, [32] * 12)), small_schedule(), flat_period, 8e6, {"steady": {32}})
    assert figures.error_pct == pytest.approx(1.0 / 126.0 * 100, rel=1e-6)
    assert figures.step_lsb == pytest.approx(1.0 / 0.3, rel=1e-6)


def test_judge_keeps_a_step_of_the_conditions_apart():
    # the clock moves by two codes' worth where the second condition starts
    spans = [125.0] * 10 + [125.6] * 2
    figures = judge(parse(record_text(spans, [32] * 12)), small_schedule(), flat_period, 8e6, {"steady": {32}})
    assert figures.step_lsb == 0.0
    assert figures.condition_step_lsb == pytest.approx(2.0, rel=1e-6)


def test_judge_counts_a_code_outside_the_en_cal_codes():
    codes = [32] * 5 + [34] * 7
    figures = judge(parse(record_text([125.0] * 12, codes)), small_schedule(), flat_period, 8e6, {"steady": {32, 33}})
    assert len(figures.misses) == 1
    name, condition, counts, seen, wanted = figures.misses[0]
    assert (name, condition.temp, seen, wanted) == ("steady", 27.0, [32, 34], [32, 33])


def test_parse_needs_the_end_line():
    text = record_text([125.0] * 12, [32] * 12).replace("end ", "stopped ")
    with pytest.raises(RecordError, match="no end line"):
        parse(text)


def test_parse_rejects_edges_that_do_not_advance():
    text = record_text([125.0] * 12, [32] * 12).replace("e 250.000000", "e 100.000000")
    with pytest.raises(RecordError, match="do not advance"):
        parse(text)


def test_judge_rejects_a_record_of_another_schedule():
    text = record_text([125.0] * 12, [32] * 12, condition_at=None)
    with pytest.raises(RecordError, match="conditions"):
        judge(parse(text), small_schedule(), flat_period, 8e6, {"steady": {32}})


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_tb")
    image = folder / "model_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image), *RTL], cwd=ROOT,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return image


def typical_parameters():
    values = {}
    for line in (ROOT / "tests" / "cases" / "model_typical.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    resistance = values["r_ohm"]
    return model.Parameters(
        base_trim=0, base_code=0, ramp_base=values["c_fixed"] * resistance,
        ramp_bits_trim={bit: values[f"c_coarse{bit}"] * resistance for bit in range(8)},
        ramp_bits_code={bit: values[f"c_fine{bit}"] * resistance for bit in range(6)},
        resistance={27: resistance, 28: resistance * 1.0005}, capacitance_scale={27: 1.0},
        delay_temp={27.0: values["tau_s"]}, delay_supply={1.8: values["tau_s"]},
        ring_temp={27.0: values["f_ring_hz"]})


def run(testbench, tmp_path, monkeypatch, text):
    monkeypatch.setattr(model, "MODEL", testbench)
    schedule = tmp_path / "schedule.txt"
    schedule.write_text(text)
    return model.run_schedule(typical_parameters(), 80, 77, 278, schedule, 0)


def test_testbench_runs_a_schedule_with_en_cal(testbench, tmp_path, monkeypatch):
    parameters = typical_parameters()
    text = run(testbench, tmp_path, monkeypatch,
               schedule_text(small_schedule(), lambda temp, vdd: model.conditions(parameters, temp, vdd)))
    record = parse(text)
    assert len(record.conditions) == 2
    assert len(record.recalibrations) == 3
    assert [name for _, name, _ in record.marks] == ["steady", "end"]
    # a calibration at the typical values and the stored count of the typical part lands near 32
    assert all(30 <= code <= 34 for _, _, code, _ in record.recalibrations)


@pytest.mark.parametrize("text, message", [("condition 1 2 3\n", "condition needs four numbers"),
                                           ("condition 1 2 3 4\nwait\n", "unknown command"),
                                           ("condition 3e4 1 5e-9 7e7\ninterval\n", "no recalibration")])
def test_testbench_stops_on_a_bad_schedule(testbench, tmp_path, monkeypatch, text, message):
    with pytest.raises(SimulationError, match=message):
        run(testbench, tmp_path, monkeypatch, text)
