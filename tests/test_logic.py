import re
from pathlib import Path

import pytest

from surtick import logic
from surtick.crossings import read_liberty
from surtick.logic import BenchError, cell_model, delayed_netlist, figures, simulate, verilog_function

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


@pytest.mark.parametrize("function, expected", [
    ("(A&!B) | (!A&B)", "(A&~B) | (~A&B)"),
    ("(!A1+B1)*C1", "(~A1|B1)&C1"),
    ("1", "1'b1"),
    ("IQ_N", "~IQ"),
])
def test_verilog_function_known_answer(function, expected):
    assert verilog_function(function, ["A", "B", "A1", "B1", "C1"]) == expected


def test_verilog_function_unknown_pin():
    with pytest.raises(BenchError, match="unknown pin C"):
        verilog_function("(A&C)", ["A", "B"])


CELL_PROBE = """`timescale 1ns / 1fs
module cell_probe;
    logic a = 0, b = 0, c = 0, clk = 0, reset_b = 1, enable = 0;
    wire nand_y, sum, carry, high, low, q_reset, q_set, q_enable;
    int failures = 0;
    sky130_fd_sc_hd__nand2_1 #(.DELAY(0.2)) gate (.A(a), .B(b), .Y(nand_y));
    sky130_fd_sc_hd__fa_1 #(.DELAY(0.1)) adder (.A(a), .B(b), .CIN(c), .COUT(carry), .SUM(sum));
    sky130_fd_sc_hd__conb_1 tie (.HI(high), .LO(low));
    sky130_fd_sc_hd__dfrtp_1 #(.DELAY(0.4), .SEED(3)) reset_flop (.CLK(clk), .D(a), .Q(q_reset), .RESET_B(reset_b));
    sky130_fd_sc_hd__dfstp_1 #(.DELAY(0.4), .SEED(5)) set_flop (.CLK(clk), .D(a), .Q(q_set), .SET_B(reset_b));
    sky130_fd_sc_hd__edfxtp_1 #(.DELAY(0.4), .SEED(7)) enable_flop (.CLK(clk), .D(a), .DE(enable), .Q(q_enable));

    task automatic verify(bit ok, string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    initial begin
        #0.5 reset_b = 0;
        #1 verify(q_reset === 1'b0 && q_set === 1'b1 && high === 1'b1 && low === 1'b0, "reset values and ties");
        a = 1; b = 1; c = 1;
        #0.1 verify(nand_y === 1'b1, "nand2 holds for its delay");
        #0.2 verify(nand_y === 1'b0 && sum === 1'b1 && carry === 1'b1, "nand2 and full adder");
        reset_b = 1; enable = 1;
        #1 clk = 1;
        #0.1 verify(q_reset === 1'b0, "flop holds within its shortest delay");
        #1 verify(q_reset === 1'b1 && q_set === 1'b1 && q_enable === 1'b1, "flops take D");
        clk = 0; a = 0; enable = 0;
        #1 clk = 1;
        #1 verify(q_reset === 1'b0 && q_enable === 1'b1, "enable flop holds with DE low");
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
"""


def test_cell_models_simulate(tmp_path):
    cells = read_liberty()
    names = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__conb_1",
             "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__edfxtp_1"]
    models = tmp_path / "cells.v"
    models.write_text("`timescale 1ns / 1fs\n" + "".join(cell_model(cells[name]) for name in names))
    probe = tmp_path / "cell_probe.sv"
    probe.write_text(CELL_PROBE)
    text = simulate(tmp_path, "cell_probe", [models, probe])
    assert figures(text, ["failures"]) == {"failures": 0}, text


def test_latch_is_not_modelled():
    with pytest.raises(BenchError, match="latches are not modelled"):
        cell_model(read_liberty()["sky130_fd_sc_hd__dlxtp_1"])


def test_delayed_netlist_covers_every_instance(tmp_path):
    netlist = Path(__file__).parent / "cases" / "ctrl_tracking_gates.v"
    models, delayed = delayed_netlist(tmp_path, netlist)
    text = delayed.read_text()
    instances = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+ ", netlist.read_text(), re.M))
    assert instances > 1000
    assert len(re.findall(r"^\s*sky130_fd_sc_hd__\w+ #\(\.DELAY\(\d\.\d{4}\), \.SEED\(\d+\)\) ", text, re.M)) \
        == instances
    assert "module sky130_fd_sc_hd__dfrtp_1 " in models.read_text()
