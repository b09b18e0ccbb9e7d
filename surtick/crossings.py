"""Clock-domain crossings of the controller's gate-level netlist."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .spice import ROOT

LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" \
    / "sky130_fd_sc_hd__tt_025C_1v80.lib"
RTL = ["rtl/surtick_pkg.sv", "rtl/surtick_code.sv", "rtl/surtick_ctrl.sv"]
TOP = "surtick_ctrl"
SYNTHESIS_TIMEOUT = 600


class NetlistError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    directions: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    # ff: clocked_on, next_state, clear, preset; latch: enable, data_in
    storage: dict = field(default_factory=dict)
    storage_kind: str = ""

    @property
    def inputs(self):
        return [pin for pin, direction in self.directions.items() if direction == "input"]

    @property
    def outputs(self):
        return [pin for pin, direction in self.directions.items() if direction == "output"]

    @property
    def sequential(self):
        return bool(self.storage_kind)

    @property
    def clock_pins(self):
        expression = self.storage.get("clocked_on") or self.storage.get("enable") or ""
        return set(re.findall(r"[A-Za-z_]\w*", expression))

    def follower(self):
        """'buffer' or 'inverter' for a one-input, one-output combinational cell, else ''."""
        if self.sequential or len(self.inputs) != 1 or len(self.outputs) != 1:
            return ""
        function = re.sub(r"[\s()]", "", self.functions.get(self.outputs[0], ""))
        if function == self.inputs[0]:
            return "buffer"
        if function in (f"!{self.inputs[0]}", f"{self.inputs[0]}'"):
            return "inverter"
        return ""


GROUP = re.compile(r'^\s*(\w+)\s*\((.*)\)\s*\{\s*$')
ATTRIBUTE = re.compile(r'^\s*(\w+)\s*:\s*(.*?)\s*;\s*$')


LIBRARIES = {}


def read_liberty(path=LIBERTY):
    """Cells of a Liberty file: pin directions, output functions, and the ff or latch group."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"Liberty file {path} not found")
    key = (str(path.resolve()), path.stat().st_mtime_ns)
    if key not in LIBRARIES:
        LIBRARIES[key] = parse_liberty(path)
    return LIBRARIES[key]


def parse_liberty(path):
    cells = {}
    stack = []
    cell = pin = None
    with open(path, errors="replace") as lines:
        for line in lines:
            opened = GROUP.match(line)
            if opened:
                kind, argument = opened[1], opened[2].split(",")[0].strip().strip('"')
                stack.append(kind)
                if kind == "cell" and len(stack) == 2:
                    cell = cells.setdefault(argument, Cell(argument))
                elif kind == "pin" and cell and len(stack) == 3:
                    pin = argument
                elif kind in ("ff", "latch") and cell and len(stack) == 3:
                    cell.storage_kind = kind
                continue
            if line.strip() == "}":
                if not stack:
                    raise NetlistError(f"{path}: unbalanced braces")
                kind = stack.pop()
                if kind == "cell" and len(stack) == 1:
                    cell = None
                elif kind == "pin" and len(stack) == 2:
                    pin = None
                continue
            attribute = ATTRIBUTE.match(line)
            if not attribute or not cell:
                continue
            name, value = attribute[1], attribute[2].strip('"')
            if pin and len(stack) == 3 and stack[-1] == "pin":
                if name == "direction":
                    cell.directions[pin] = value
                elif name == "function":
                    cell.functions[pin] = value
            elif len(stack) == 3 and stack[-1] in ("ff", "latch"):
                cell.storage[name] = value
    if stack:
        raise NetlistError(f"{path}: file ends inside a group")
    if not cells:
        raise NetlistError(f"{path}: no cells")
    return cells


TOKEN = re.compile(r"""
    (?P<skip>\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<punctuation>[()\[\]{};:,.=#])
""", re.S | re.X)

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "supply0", "supply1"}


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}:{line}: cannot read '{text[position:position + 20]}'")
        kind = match.lastgroup
        value = match[0]
        if kind == "escaped":
            value = value[1:] if re.fullmatch(r"\\[A-Za-z_][A-Za-z0-9_$]*", value) else value
            kind = "name"
        if kind != "skip":
            tokens.append((kind, value, line))
        line += match[0].count("\n")
        position = match.end()
    return tokens


def constant_bits(text):
    """MSB-first bits of a sized constant, each '0', '1' or 'x'."""
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])(.+)", text.replace("_", ""))
    width = int(match[1]) if match[1] else 32
    base = match[2].lower()
    digits = match[3].lower()
    if base == "d":
        if not digits.isdigit():
            return ["x"] * width
        value = bin(int(digits))[2:]
    else:
        per_digit = {"b": 1, "o": 3, "h": 4}[base]
        value = "".join("x" * per_digit if digit in "xz?" else bin(int(digit, 16))[2:].zfill(per_digit)
                        for digit in digits)
    value = value[-width:].rjust(width, "x" if value[:1] == "x" else "0")
    return list(value)


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    module: str
    ports: dict
    nets: dict
    instances: list
    assigns: list


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def fail(self, message):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 0
        raise NetlistError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None, kind=None):
        if self.index >= len(self.tokens):
            self.fail("netlist ends early")
        token_kind, value, _ = self.tokens[self.index]
        if expected is not None and value != expected:
            self.fail(f"'{expected}' expected, '{value}' found")
        if kind is not None and token_kind != kind:
            self.fail(f"{kind} expected, '{value}' found")
        self.index += 1
        return value

    def number(self):
        return int(self.take(kind="number"))

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def modules(self):
        found = []
        while self.index < len(self.tokens):
            found.append(self.module())
        if not found:
            self.fail("no module")
        return found

    def module(self):
        self.take("module")
        netlist = Netlist(self.take(kind="name"), {}, {}, [], [])
        self.take("(")
        while self.peek() != ")":
            self.take(kind="name")
            if self.peek() != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        while True:
            word = self.peek()
            if word is None:
                self.fail(f"module {netlist.module} has no endmodule")
            if word == "endmodule":
                self.take()
                return netlist
            if word in ("input", "output", "inout", "wire"):
                self.declaration(netlist)
            elif word == "assign":
                self.assignment(netlist)
            elif word in KEYWORDS:
                self.fail(f"'{word}' not expected here")
            else:
                self.instance(netlist)

    def declaration(self, netlist):
        direction = self.take()
        bounds = self.range()
        while True:
            name = self.take(kind="name")
            if name in KEYWORDS:
                self.fail(f"'{name}' is not a net name")
            if direction != "wire":
                netlist.ports[name] = direction
            previous = netlist.nets.get(name, bounds)
            if previous != bounds:
                self.fail(f"{name} declared with two widths")
            netlist.nets[name] = bounds
            if self.peek() == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def expression(self):
        if self.peek() == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression()
                if self.peek() == ",":
                    self.take(",")
                    continue
                self.take("}")
                return bits
        kind = self.tokens[self.index][0] if self.index < len(self.tokens) else None
        if kind == "constant":
            return constant_bits(self.take())
        name = self.take(kind="name")
        if self.peek() == "[":
            self.take("[")
            high = self.number()
            low = high
            if self.peek() == ":":
                self.take(":")
                low = self.number()
            self.take("]")
            step = -1 if high >= low else 1
            return [("net", name, index) for index in range(high, low + step, step)]
        return [("net", name, None)]

    def assignment(self, netlist):
        self.take("assign")
        while True:
            target = self.expression()
            self.take("=")
            source = self.expression()
            netlist.assigns.append((target, source, self.tokens[self.index - 1][2]))
            if self.peek() == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def instance(self, netlist):
        cell = self.take(kind="name")
        if self.peek() == "#":
            self.fail(f"parameters on {cell} are not expected in a gate-level netlist")
        name = self.take(kind="name")
        self.take("(")
        pins = {}
        while self.peek() != ")":
            self.take(".")
            pin = self.take(kind="name")
            self.take("(")
            pins[pin] = self.expression() if self.peek() != ")" else []
            self.take(")")
            if self.peek() != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        netlist.instances.append(Instance(name, cell, pins))


def read_netlist(path, top=TOP):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    modules = Parser(tokenize(path.read_text(errors="replace"), path), path).modules()
    named = {module.module: module for module in modules}
    if top not in named:
        raise NetlistError(f"{path}: no module {top}")
    if len(modules) > 1:
        raise NetlistError(f"{path}: {len(modules)} modules, a flat netlist of {top} expected")
    return named[top]


class Design:
    """A flat netlist joined to its library: who drives each bit, and each flop's clock domain."""

    def __init__(self, netlist, cells, source="netlist"):
        self.netlist = netlist
        self.cells = cells
        self.source = source
        self.drivers = {}
        self.inputs = {}
        self.by_name = {}
        for instance in netlist.instances:
            if instance.name in self.by_name:
                raise NetlistError(f"{source}: two instances named {instance.name}")
            self.by_name[instance.name] = instance
        for name, direction in netlist.ports.items():
            if direction == "input":
                for bit in self.bits_of(name):
                    self.drivers[bit] = ("port", name)
        for instance in netlist.instances:
            self.join(instance)
        for target, source_bits, line in netlist.assigns:
            if len(target) != len(source_bits):
                raise NetlistError(f"{source}:{line}: assign of {len(source_bits)} bits to {len(target)}")
            for bit, driver in zip(target, source_bits):
                self.drive(self.key(bit), ("const", driver) if isinstance(driver, str) else ("alias", self.key(driver)))
        self.domains = {}
        for instance in netlist.instances:
            if self.cells[instance.cell].sequential:
                self.domains[instance.name] = self.clock_of(instance)

    def bits_of(self, name):
        bounds = self.netlist.nets[name]
        if bounds is None:
            return [name]
        high, low = bounds
        step = -1 if high >= low else 1
        return [f"{name}[{index}]" for index in range(high, low + step, step)]

    def key(self, bit):
        _, name, index = bit
        if name not in self.netlist.nets:
            raise NetlistError(f"{self.source}: net {name} is not declared")
        bounds = self.netlist.nets[name]
        if index is None:
            if bounds is not None and bounds[0] != bounds[1]:
                raise NetlistError(f"{self.source}: vector {name} used as one bit")
            return name if bounds is None else f"{name}[{bounds[0]}]"
        if bounds is None or not min(bounds) <= index <= max(bounds):
            raise NetlistError(f"{self.source}: {name}[{index}] is outside its declaration")
        return f"{name}[{index}]"

    def drive(self, bit, driver):
        if bit in self.drivers:
            raise NetlistError(f"{self.source}: {bit} has two drivers")
        self.drivers[bit] = driver

    def join(self, instance):
        cell = self.cells.get(instance.cell)
        if cell is None:
            raise NetlistError(f"{self.source}: cell {instance.cell} of {instance.name} is not in the library")
        connected = {}
        for pin, bits in instance.pins.items():
            if pin not in cell.directions:
                raise NetlistError(f"{self.source}: {instance.cell} has no pin {pin} ({instance.name})")
            if len(bits) != 1:
                raise NetlistError(f"{self.source}: pin {pin} of {instance.name} joins {len(bits)} bits")
            bit = bits[0]
            if cell.directions[pin] == "output":
                if isinstance(bit, str):
                    raise NetlistError(f"{self.source}: output {pin} of {instance.name} tied to a constant")
                self.drive(self.key(bit), ("cell", instance.name, pin))
            else:
                connected[pin] = bit if isinstance(bit, str) else self.key(bit)
        missing = [pin for pin in cell.inputs if pin not in connected]
        if missing:
            raise NetlistError(f"{self.source}: {instance.name} leaves input {', '.join(missing)} open")
        self.inputs[instance.name] = connected

    def instance(self, name):
        return self.by_name[name]

    def driver(self, bit):
        if bit in ("0", "1", "x"):
            return ("const", bit)
        found = self.drivers.get(bit)
        if found is None:
            raise NetlistError(f"{self.source}: {bit} has no driver")
        return found

    def clock_of(self, instance):
        pins = self.cells[instance.cell].clock_pins
        if len(pins) != 1:
            raise NetlistError(f"{self.source}: {instance.cell} has clock pins {sorted(pins)}")
        bit = self.inputs[instance.name][pins.pop()]
        seen = set()
        while bit not in seen:
            seen.add(bit)
            driver = self.driver(bit)
            if driver[0] == "port":
                return driver[1]
            if driver[0] == "alias":
                bit = driver[1]
                continue
            if driver[0] == "cell":
                source = self.instance(driver[1])
                cell = self.cells[source.cell]
                if cell.follower():
                    bit = self.inputs[source.name][cell.inputs[0]]
                    continue
                raise NetlistError(f"{self.source}: clock of {instance.name} comes from logic ({source.name}, "
                                   f"{source.cell})")
            raise NetlistError(f"{self.source}: clock of {instance.name} is tied to a constant")
        raise NetlistError(f"{self.source}: clock of {instance.name} runs in a loop")

    def unsafe(self, instance, source_clock):
        """True when a flop of `source_clock` reaches an input of `instance` through a gate other than a buffer."""
        cell = self.cells[instance.cell]
        stack = [(bit, False) for pin, bit in self.inputs[instance.name].items() if pin not in cell.clock_pins]
        visited = set()
        while stack:
            bit, through_logic = stack.pop()
            if (bit, through_logic) in visited:
                continue
            visited.add((bit, through_logic))
            driver = self.driver(bit)
            if driver[0] == "alias":
                stack.append((driver[1], through_logic))
            elif driver[0] == "cell":
                source = self.instance(driver[1])
                source_cell = self.cells[source.cell]
                if source_cell.sequential:
                    if through_logic and self.domains[source.name] == source_clock:
                        return True
                    continue
                logic = through_logic or source_cell.follower() != "buffer"
                stack += [(self.inputs[source.name][pin], logic) for pin in source_cell.inputs]
        return False


def unsafe_crossings(netlist_path, liberty=LIBERTY, source_clock="clk", target_clock="ring_clk", top=TOP):
    """Flops of `target_clock` whose inputs come from `source_clock` flops through logic."""
    design = Design(read_netlist(netlist_path, top), read_liberty(liberty), Path(netlist_path).name)
    for clock in (source_clock, target_clock):
        if design.netlist.ports.get(clock) != "input":
            raise NetlistError(f"{netlist_path}: no input port {clock}")
        if clock not in design.domains.values():
            raise NetlistError(f"{netlist_path}: no flop clocked by {clock}")
    return sorted(name for name, clock in design.domains.items()
                  if clock == target_clock and design.unsafe(design.instance(name), source_clock))


def synthesize(netlist, revision=None, liberty=LIBERTY, log=None):
    """Gate-level netlist of the controller on sky130_fd_sc_hd by flow/gates.tcl, from the working tree
    or from a git revision."""
    netlist = Path(netlist).resolve()
    netlist.parent.mkdir(parents=True, exist_ok=True)
    command = f"python3 -m surtick.crossings synthesize {os.path.relpath(netlist, ROOT)}"
    if revision:
        command += f" --revision {revision}"
    with tempfile.TemporaryDirectory() as folder:
        sources = []
        for source in RTL:
            if revision:
                shown = subprocess.run(["git", "show", f"{revision}:{source}"], cwd=ROOT, capture_output=True,
                                       text=True)
                if shown.returncode:
                    raise NetlistError(f"git show {revision}:{source}: {shown.stderr.strip()}")
                copy = Path(folder) / Path(source).name
                copy.write_text(shown.stdout)
                sources.append(str(copy))
            else:
                sources.append(str(ROOT / source))
        written = Path(folder) / "netlist.v"
        environment = dict(os.environ, GATES_LIBERTY=str(liberty), GATES_TOP=TOP,
                           GATES_SOURCES=" ".join(sources), GATES_NETLIST=str(written))
        try:
            done = subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow" / "gates.tcl")], env=environment,
                                  capture_output=True, text=True, timeout=SYNTHESIS_TIMEOUT)
        except FileNotFoundError:
            raise NetlistError("yosys is not installed") from None
        except subprocess.TimeoutExpired:
            raise NetlistError(f"yosys ran past {SYNTHESIS_TIMEOUT} s") from None
        if log:
            Path(log).write_text(done.stdout + done.stderr)
        if done.returncode or not written.is_file():
            raise NetlistError(f"yosys failed:\n{(done.stdout + done.stderr)[-2000:]}")
        netlist.write_text(f"// generated by {command}\n" + written.read_text())
    return netlist


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m surtick.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    count = commands.add_parser("count", help="count ring_clk flops fed by clk-domain logic")
    count.add_argument("netlist")
    count.add_argument("--liberty", default=str(LIBERTY))
    make = commands.add_parser("synthesize", help="write the controller's gate-level netlist")
    make.add_argument("netlist")
    make.add_argument("--revision", help="git revision whose rtl/ is synthesized (default: the working tree)")
    make.add_argument("--liberty", default=str(LIBERTY))
    options = parser.parse_args(arguments)
    try:
        if options.command == "synthesize":
            synthesize(options.netlist, options.revision, options.liberty)
            return 0
        flops = unsafe_crossings(options.netlist, options.liberty)
    except NetlistError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for name in flops:
        print(f"unsafe crossing into {name}", file=sys.stderr)
    print(f"unsafe_crossings = {len(flops)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
