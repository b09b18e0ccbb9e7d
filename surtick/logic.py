"""Command bench: the controller's self-checking testbench around the real-number
model, and its reset test, both in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .design import DESIGN_SLOPE
from .spice import ROOT

RTL = ["rtl/surtick_pkg.sv", "rtl/surtick_code.sv", "rtl/surtick_ctrl.sv"]
MODEL = ROOT / "tests" / "cases" / "model_typical.txt"
TIMEOUT = 300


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


def simulate(folder, top, sources, plusargs=()):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    try:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources],
                               cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
        (folder / f"{top}.compile.log").write_text(built.stdout + built.stderr)
        if built.returncode or not image.is_file():
            raise BenchError(f"{top} does not compile:\n{built.stderr[-2000:]}")
        if built.stderr.strip():
            print(built.stderr.rstrip(), file=sys.stderr)

        ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=ROOT, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} ran past {TIMEOUT} s") from None
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise BenchError(f"{top} stopped with status {ran.returncode}:\n{(ran.stdout + ran.stderr)[-2000:]}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench = simulate(folder, "logic_tb", [*RTL, "rtl/surtick_model.sv", "benches/logic_tb.sv"],
                         [f"+model={MODEL}", f"+slope={DESIGN_SLOPE}"])
        logic = figures(bench, ["failures", "cases"])
        if logic["cases"] == 0:
            raise BenchError("logic_tb ran no cases")

        reset = figures(simulate(folder, "reset_tb", [*RTL, "benches/reset_tb.sv"]), ["unknown_outputs", "checks"])
        if reset["checks"] == 0:
            raise BenchError("reset_tb made no checks")
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    misses = [line for line in bench.splitlines() if line.startswith("FAIL")]
    for line in misses:
        print(line, file=sys.stderr)
    print(f"{logic['cases']} cases, {len(misses)} failed checks; logs in {folder}", file=sys.stderr)
    print(f"failures = {logic['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
