import json
import random
import subprocess

import pytest

from surtick import slopes
from surtick.slopes import COLD, HOT, NOMINAL, Part, RecordError, choose, code, drift_pct, read_part
from surtick.spice import ROOT

SHARES = (0.0025, 0.005, 0.01, 0.02, 0.04, 0.08)


def part(name="tt", cold_count=315, hot_count=237, cold_pct=2.42, hot_pct=-3.42, trim=80):
    """A part whose raw clock moves by the given percentages at -20 and 85 C."""
    raw = {NOMINAL: 8.0e6, COLD: 8.0e6 * (1 + cold_pct / 100), HOT: 8.0e6 * (1 + hot_pct / 100)}
    return Part(name=name, trim=trim, count27=278, n0=94, t0=80, counts={COLD: cold_count, NOMINAL: 278, HOT: hot_count},
                raw_hz=raw, shares=SHARES, calibrated_hz={f"{COLD} 40": raw[COLD] / 1.02})


def test_code_known_answers():
    # 77 (315 - 278) / 256 = 11.13, at the typical trim
    assert code(315, 278, 77, 77, 80, 94, 80) == 43
    # the hot side takes slope_hot: 89 (237 - 278) / 256 = -14.25
    assert code(237, 278, 77, 89, 80, 94, 80) == 18
    # exactly half a code rounds up on both sides
    assert code(278 + 2, 278, 64, 64, 80, 94, 80) == 33
    assert code(278 - 2, 278, 64, 64, 80, 94, 80) == 32
    assert code(900, 278, 77, 77, 80, 94, 80) == 63
    assert code(0, 278, 77, 77, 80, 94, 80) == 0


def test_code_agrees_with_the_controller(tmp_path):
    image = tmp_path / "code_eval.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "code_eval", "-o", str(image), "rtl/surtick_pkg.sv",
                            "rtl/surtick_code.sv", "benches/code_eval.sv"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    draw = random.Random(7)
    for _ in range(40):
        count, count27 = draw.randrange(150, 420), draw.randrange(200, 320)
        slope, slope_hot, trim = draw.randrange(30, 140), draw.randrange(30, 140), draw.randrange(20, 230)
        done = subprocess.run(["vvp", "-n", str(image), f"+count={count}", f"+count27={count27}", f"+slope={slope}",
                               f"+slope_hot={slope_hot}", f"+trim={trim}"], capture_output=True, text=True)
        assert f"code = {code(count, count27, slope, slope_hot, trim, 94, 80)}" in done.stdout


def test_frequency_follows_the_fine_bits():
    # code 33 sets bit 0 beside bit 5
    assert part().frequency(NOMINAL, 33) == pytest.approx(8.0e6 / 1.0025)
    assert part().frequency(NOMINAL, 32) == 8.0e6


def test_drift_known_answer():
    # a clock flat over temperature calibrates to its codes' steps alone
    flat = part(cold_pct=0.0, hot_pct=0.0)
    assert drift_pct(flat, 1, 1) == 0.0
    # at slope 1 every code stays at 32, so the drift is the raw one
    assert drift_pct(part(), 1, 1) == pytest.approx(3.42)


def test_choose_finds_each_side_and_ignores_the_order():
    parts = [part("tt"), part("ff_hot", cold_count=320, hot_count=230, cold_pct=2.40, hot_pct=-3.38)]
    forward = choose(parts, range(40, 121, 4), margin=0)
    backward = choose(parts[::-1], range(40, 121, 4), margin=0)
    assert forward == backward
    slope, slope_hot, worst, around = forward
    assert slope < slope_hot
    assert worst == around
    assert worst < min(drift_pct(item, 77, 77) for item in parts)


def test_choose_keeps_away_from_the_edge_of_a_plateau(monkeypatch):
    # drift 0.2 on the square of slopes 60 to 66 and 90 to 96, 0.1 at its corner 60, 90, 1.0 elsewhere
    def drift(_, slope, slope_hot):
        if (slope, slope_hot) == (60, 90):
            return 0.1
        return 0.2 if 60 <= slope <= 66 and 90 <= slope_hot <= 96 else 1.0

    monkeypatch.setattr(slopes, "drift_pct", drift)
    monkeypatch.setattr(slopes, "best_side", lambda part, label: 0.0)
    assert choose([part()], range(50, 110), margin=0)[:2] == (60, 90)
    assert choose([part()], range(50, 110), margin=2) == (62, 92, 0.2, 0.2)
    assert choose([part()], range(50, 110), margin=3) == (63, 93, 0.2, 0.2)


def test_choose_without_parts_fails():
    with pytest.raises(RecordError, match="no parts"):
        choose([])


def write(folder, content):
    path = folder / "cal.json"
    path.write_text(content)
    return path


def record():
    return {"corner": "tt", "seed": "3", "trim": 80, "count27": 278, "n0": 94, "t0": 80,
            "counts": {COLD: 315, NOMINAL: 278, HOT: 237},
            "raw_hz": {COLD: 8.19e6, NOMINAL: 8.0e6, HOT: 7.73e6}, "fine_bit_share": list(SHARES),
            "calibrated_hz": {f"{COLD} 43": 7.98e6}}


def test_read_part_known_answer(tmp_path):
    found = read_part(write(tmp_path, json.dumps(record())))
    assert found.name == "tt seed 3"
    assert found.counts[HOT] == 237
    assert slopes.prediction_error_pct(found) == pytest.approx(abs(found.frequency(COLD, 43) / 7.98e6 - 1) * 100)


@pytest.mark.parametrize("change", [lambda content: content.pop("raw_hz"),
                                    lambda content: content.update(fine_bit_share=[0.01] * 5),
                                    lambda content: content["raw_hz"].update({HOT: "fast"}),
                                    lambda content: content["raw_hz"].update({HOT: 0.0})])
def test_read_part_rejects_a_garbled_record(tmp_path, change):
    content = record()
    change(content)
    with pytest.raises(RecordError):
        read_part(write(tmp_path, json.dumps(content)))


def test_read_part_rejects_a_missing_or_cut_file(tmp_path):
    with pytest.raises(RecordError):
        read_part(tmp_path / "cal.json")
    with pytest.raises(RecordError):
        read_part(write(tmp_path, json.dumps(record())[:80]))


def test_main_fails_without_records(tmp_path, capsys):
    assert slopes.main([str(tmp_path)]) == 1
    assert "no cal.json" in capsys.readouterr().err
