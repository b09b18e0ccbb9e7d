"""Design constants shared by the benches, read from the sources that own them."""

import re
import subprocess

from .spice import ROOT, SimulationError

# signed slope on the slope pins, codes per count at the typical trim, 8 fraction bits
DESIGN_SLOPE = 77

# two-slope setting: slope on the cold side (count at or above count27), slope_hot on the hot side
TWO_SLOPE_COLD = 62
TWO_SLOPE_HOT = 89

CODE_EVAL = ROOT / "build" / "rtl" / "code_eval.vvp"


def rtl_parameter(name):
    text = (ROOT / "rtl" / "surtick_pkg.sv").read_text()
    match = re.search(rf"localparam int {name} = (\d+);", text)
    if not match:
        raise SimulationError(f"rtl/surtick_pkg.sv has no {name}")
    return int(match[1])


def controller_code(count, count27, slope, trim, slope_hot=None):
    """The fine code that the controller's own arithmetic returns, run in Icarus;
    slope_hot defaults to slope, the single-slope code."""
    slope_hot = slope if slope_hot is None else slope_hot
    if not CODE_EVAL.is_file():
        raise SimulationError(f"{CODE_EVAL} is missing: run make first")
    done = subprocess.run(["vvp", "-n", str(CODE_EVAL), f"+count={count}", f"+count27={count27}",
                           f"+slope={slope & 0x3ff}", f"+slope_hot={slope_hot & 0x3ff}", f"+trim={trim}"],
                          capture_output=True, text=True)
    match = re.search(r"^code = (\d+)$", done.stdout, re.M)
    if done.returncode or not match:
        raise SimulationError(f"code_eval failed: {done.stdout[-200:]} {done.stderr[-200:]}")
    return int(match[1])
