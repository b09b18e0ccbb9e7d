"""The cal procedure under the original res_high_po head model.

The combined models that signoff simulates give res_high_po's contact head no
temperature coefficient; the original model gives it tc1 = -4.3e-4 and
tc2 = 12e-6 at tnom 30. This writes a copy of the combined resistor models
with those coefficients on the head, runs the trim bench once through signoff
(under the combined models) only to get the corner's header and netlist,
swaps the resistor include in a copy of that header, and runs the cal bench
on it.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .spice import ROOT

OUT = ROOT / "build" / "headmodel"
HEAD_LINE = "+ tc1 = -4.3e-4 tc2 = 12e-6 tnom = 30\n"
CONFIG = "signoff/surtick.toml"


class HeadModelError(RuntimeError):
    pass


def head_models(combined):
    """The combined resistor models with the head coefficients on res_high_po."""
    lines = combined.read_text().splitlines(keepends=True)
    inside, added, result = False, 0, []
    for number, line in enumerate(lines):
        result.append(line)
        if re.match(r"\.subckt\s+sky130_fd_pr__res_high_po\s", line):
            inside = True
        elif inside and line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("+ rsh") and lines[number - 1].startswith(".model rhead_model"):
            result.append(HEAD_LINE)
            added += 1
    if added != 1:
        raise HeadModelError(f"{combined}: found {added} head models of res_high_po, expected 1")
    return "".join(result)


def reference_run(corner, folder):
    """Header and netlist that signoff writes for a command bench at this corner."""
    done = subprocess.run(["signoff", "sim", CONFIG, "trim", "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    runs = sorted(folder.glob("spec/trim/*/header.spice"))
    if done.returncode or len(runs) != 1:
        raise HeadModelError(f"{corner}: the trim run for the header failed, see {folder / 'sim.log'}")
    return runs[0], runs[0].with_name("cells.spice")


def calibrate(corner, models):
    folder = OUT / corner
    header, netlist = reference_run(corner, folder / "reference")
    text = header.read_text()
    original = re.search(r"^\.include (\S*/combined/continuous/models_resistors\.spice)$", text, re.M)
    if not original:
        raise HeadModelError(f"{header}: no include of the combined resistor models")
    copy = folder / "header.spice"
    copy.write_text(text.replace(original[0], f".include {models}"))

    environment = dict(os.environ)
    match = re.search(r"^\* (\S+) temp=(\S+) vdd=(\S+)$", text, re.M)
    if not match:
        raise HeadModelError(f"{header}: no corner line")
    # ngspice must start with signoff's own start-up file, whose compatibility mode moves the ring
    init = folder / "reference" / "spice"
    if not (init / ".spiceinit").is_file():
        raise HeadModelError(f"{init}: signoff wrote no .spiceinit")
    environment.update(SIGNOFF_DIR=str(folder / "cal"), SIGNOFF_HEADER=str(copy), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_CORNER=corner, SIGNOFF_TEMP=match[2], SIGNOFF_VDD=match[3],
                       SPICE_USERINIT_DIR=str(init))
    (folder / "cal").mkdir(exist_ok=True)
    done = subprocess.run([sys.executable, "-m", "surtick.cal"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "cal.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise HeadModelError(f"{corner}: cal failed under the head model, see {folder / 'cal.log'}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="cal procedure under the original res_high_po head model")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    combined = pdk / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"
    try:
        OUT.mkdir(parents=True, exist_ok=True)
        models = OUT / "models_resistors.spice"
        models.write_text("* written by surtick.headmodel from the kit's combined models_resistors.spice\n"
                          + head_models(combined))
        with ThreadPoolExecutor(len(arguments.corners)) as pool:
            results = list(pool.map(lambda corner: calibrate(corner, models), arguments.corners))
    except (HeadModelError, OSError) as error:
        print(f"head-model: {error}", file=sys.stderr)
        return 1
    for corner, figures in zip(arguments.corners, results):
        for line in figures.splitlines():
            print(f"{corner} {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
