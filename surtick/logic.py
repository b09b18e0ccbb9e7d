"""Command bench: the controller's self-checking testbench around the real-number
model, on the RTL and on its gate-level netlist, and its reset test, all in Icarus."""

import os
import random
import re
import subprocess
import sys
from pathlib import Path

from .crossings import NetlistError, read_liberty, read_netlist, synthesize
from .design import DESIGN_SLOPE
from .spice import ROOT

RTL = ["rtl/surtick_pkg.sv", "rtl/surtick_code.sv", "rtl/surtick_ctrl.sv"]
MODEL = ROOT / "tests" / "cases" / "model_typical.txt"
TIMEOUT = 300

# gate delays in ns, drawn once per instance with a fixed seed; a flop's
# clock-to-output delay is its own value times 0.5 to 1.5, drawn again at every
# edge, so that the order in which flops of one clock switch changes from edge
# to edge and any decode glitch between them can meet a ring edge
GATE_SEED = 7
GATE_DELAY = (0.05, 0.35)
FLOP_DELAY = (0.3, 0.6)


class BenchError(RuntimeError):
    pass


def figures(text, names):
    """The value of each 'name = N' line; a name printed other than once is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S*)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines '{name} = N', one expected")
        if not found[0].isdigit():
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        values[name] = int(found[0])
    return values


def simulate(folder, top, sources, plusargs=(), defines=(), name=None):
    name = name or top
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    try:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", *[f"-D{define}" for define in defines], "-s", top,
                                "-o", str(image), *map(str, sources)],
                               cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
        (folder / f"{name}.compile.log").write_text(built.stdout + built.stderr)
        if built.returncode or not image.is_file():
            raise BenchError(f"{name} does not compile:\n{built.stderr[-2000:]}")
        if built.stderr.strip():
            print(built.stderr.rstrip(), file=sys.stderr)

        ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=ROOT, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {TIMEOUT} s") from None
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise BenchError(f"{name} stopped with status {ran.returncode}:\n{(ran.stdout + ran.stderr)[-2000:]}")
    return ran.stdout


def verilog_function(function, pins):
    """A Liberty function as a Verilog expression over the cell's pins and IQ."""
    if not re.fullmatch(r"[\w\s()!&|^*+']+", function):
        raise BenchError(f"cannot translate Liberty function '{function}'")
    for name in re.findall(r"[A-Za-z_]\w*", function):
        if name not in pins and name not in ("IQ", "IQ_N"):
            raise BenchError(f"Liberty function '{function}' names unknown pin {name}")
    text = re.sub(r"([\w)]+)\s*'", r"~\1", function)
    text = text.replace("!", "~").replace("*", "&").replace("+", "|")
    return re.sub(r"\bIQ_N\b", "~IQ", text) if text.strip() not in ("0", "1") else f"1'b{text.strip()}"


def cell_model(cell):
    """A Verilog model of a library cell with a DELAY parameter, from its Liberty function."""
    pins = list(cell.directions)
    ports = ", ".join(f"{cell.directions[pin]} {pin}" for pin in pins)
    lines = [f"module {cell.name} #(parameter real DELAY = 0.1, parameter integer SEED = 1) ({ports});"]
    if cell.storage_kind == "latch":
        raise BenchError(f"{cell.name}: latches are not modelled")
    if cell.storage_kind == "ff":
        clear = verilog_function(cell.storage["clear"], pins) if "clear" in cell.storage else "1'b0"
        preset = verilog_function(cell.storage["preset"], pins) if "preset" in cell.storage else "1'b0"
        lines += [
            "    reg IQ;",
            "    reg next;",
            "    integer seed = SEED;",
            f"    wire clock = {verilog_function(cell.storage['clocked_on'], pins)};",
            f"    wire clear = {clear};",
            f"    wire preset = {preset};",
            "    always @(posedge clock or posedge clear or posedge preset) begin",
            f"        next = clear ? 1'b0 : preset ? 1'b1 : {verilog_function(cell.storage['next_state'], pins)};",
            "        if (next !== IQ) IQ <= #(DELAY * (0.5 + ($unsigned($random(seed)) % 1000) / 1000.0)) next;",
            "    end",
        ]
        for pin in cell.outputs:
            lines.append(f"    assign {pin} = {verilog_function(cell.functions[pin], pins)};")
    else:
        for pin in cell.outputs:
            if pin not in cell.functions:
                raise BenchError(f"{cell.name}: output {pin} has no function")
            lines.append(f"    assign #(DELAY) {pin} = {verilog_function(cell.functions[pin], pins)};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


INSTANCE = re.compile(r"^(\s*)(sky130_fd_sc_hd__\w+)(\s+)(\\\S+\s|\w+)", re.M)


def delayed_netlist(folder, netlist):
    """The netlist with a delay and a seed on every instance, and the models of its cells."""
    try:
        parsed = read_netlist(netlist)
        cells = read_liberty()
    except NetlistError as error:
        raise BenchError(str(error)) from None
    used = sorted({instance.cell for instance in parsed.instances})
    missing = [name for name in used if name not in cells]
    if missing:
        raise BenchError(f"cells not in the library: {', '.join(missing)}")
    models = folder / "cells.v"
    models.write_text("`timescale 1ns / 1fs\n\n" + "\n".join(cell_model(cells[name]) for name in used))

    draw = random.Random(GATE_SEED)

    def parameters(match):
        cell = cells[match[2]]
        low, high = FLOP_DELAY if cell.sequential else GATE_DELAY
        return (f"{match[1]}{match[2]} #(.DELAY({draw.uniform(low, high):.4f}), "
                f".SEED({draw.randrange(1, 1 << 30)})){match[3]}{match[4]}")

    text, count = INSTANCE.subn(parameters, Path(netlist).read_text())
    if count != len(parsed.instances):
        raise BenchError(f"{count} instances given delays, {len(parsed.instances)} in the netlist")
    delayed = folder / "surtick_ctrl_delayed.v"
    delayed.write_text("`timescale 1ns / 1fs\n" + text)
    return models, delayed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+model={MODEL}", f"+slope={DESIGN_SLOPE}"]
    try:
        bench = simulate(folder, "logic_tb", [*RTL, "rtl/surtick_model.sv", "benches/logic_tb.sv"], plusargs)
        logic = figures(bench, ["failures", "cases"])
        if logic["cases"] == 0:
            raise BenchError("logic_tb ran no cases")

        netlist = synthesize(folder / "surtick_ctrl_gates.v", log=folder / "synthesis.log")
        models, delayed = delayed_netlist(folder, netlist)
        gates_bench = simulate(folder, "logic_tb",
                               ["rtl/surtick_pkg.sv", models, delayed, "rtl/surtick_model.sv", "benches/logic_tb.sv"],
                               plusargs, defines=["GATES"], name="logic_tb_gates")
        gates = figures(gates_bench, ["failures", "cases"])
        if gates["cases"] == 0:
            raise BenchError("logic_tb on the gates ran no cases")

        reset = figures(simulate(folder, "reset_tb", [*RTL, "benches/reset_tb.sv"]), ["unknown_outputs", "checks"])
        if reset["checks"] == 0:
            raise BenchError("reset_tb made no checks")
    except (BenchError, NetlistError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for label, text, counts in (("RTL", bench, logic), ("gates", gates_bench, gates)):
        misses = [line for line in text.splitlines() if line.startswith("FAIL")]
        for line in misses:
            print(f"{label}: {line}", file=sys.stderr)
        print(f"{label}: {counts['cases']} cases, {len(misses)} failed checks", file=sys.stderr)
    print(f"logs in {folder}", file=sys.stderr)
    print(f"failures = {logic['failures'] + gates['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
