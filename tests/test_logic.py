import pytest

from surtick import logic
from surtick.logic import BenchError, figures, simulate

LOG = """ok    en falls in count: outputs known
FAIL  ring 70 MHz: code 44, reference 45
failures = 1
cases = 69
"""


def test_figures_known_answer():
    assert figures(LOG, ["failures", "cases"]) == {"failures": 1, "cases": 69}


def test_figures_missing_line():
    with pytest.raises(BenchError, match="0 lines 'unknown_outputs = N'"):
        figures(LOG, ["unknown_outputs"])


def test_figures_printed_twice():
    with pytest.raises(BenchError, match="2 lines 'failures = N'"):
        figures(LOG + "failures = 0\n", ["failures"])


@pytest.mark.parametrize("value", ["x", "-1", "1.5", ""])
def test_figures_garbled_value(value):
    with pytest.raises(BenchError, match="is not a count"):
        figures(f"failures = {value}\n", ["failures"])


def bench(folder, body):
    source = folder / "probe_tb.sv"
    source.write_text(f"module probe_tb;\n    initial begin\n{body}\n    end\nendmodule\n")
    return [str(source)]


def test_simulate_prints(tmp_path):
    text = simulate(tmp_path, "probe_tb", bench(tmp_path, '$display("failures = 0"); $finish;'))
    assert figures(text, ["failures"]) == {"failures": 0}


def test_simulate_compile_error(tmp_path):
    with pytest.raises(BenchError, match="does not compile"):
        simulate(tmp_path, "probe_tb", bench(tmp_path, "failures = ;"))


def test_simulate_fatal(tmp_path):
    with pytest.raises(BenchError, match="stopped with status 1"):
        simulate(tmp_path, "probe_tb", bench(tmp_path, '$fatal(1, "no model");'))


def test_simulate_time_out(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "TIMEOUT", 1)
    with pytest.raises(BenchError, match="ran past 1 s"):
        simulate(tmp_path, "probe_tb", bench(tmp_path, "forever #1;"))
