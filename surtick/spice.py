"""ngspice runs of the analog top for the command benches."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "build" / "xschem" / "surtick_analog.spice"
BIAS = 10e-6
FATAL = re.compile(r"error|timestep too small|singular matrix|simulation interrupted|aborted", re.I)


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    """Where a command bench's runs go, and what every deck includes."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def bits(value, width, prefix):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def logic_sources(levels, supply="vsupply"):
    """Static logic pins driven through 1 kohm, as a logic output would."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v_{name} {name}_drive 0 {{{supply}*{level}}}")
        lines.append(f"r_{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def run(setup, name, body, temp, vdd, stop, waves, step, analysis=None):
    """One transient of the analog top, or the analysis given. Returns the
    path of its wrdata file.

    The header's .temp is overridden here, and the supply is the deck's own
    vsupply, so the log is checked for the temperature that was asked (the
    first of a dc sweep of temp).
    """
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    wave_file = folder / "waves.txt"
    deck = folder / "run.sp"
    deck.write_text(
        f"* {name} at {setup.corner}, {vdd} V, {temp} C\n"
        f".include {setup.header}\n"
        f".temp {temp[0] if isinstance(temp, (list, tuple)) else temp}\n"
        f".param vsupply={vdd}\n"
        f".include {setup.netlist}\n"
        f".include {TOP}\n"
        f"{body}\n"
        ".control\n"
        "set num_threads=1\n"
        f"{analysis or f'tran {step} {stop}'}\n"
        f"wrdata {wave_file} {' '.join(waves)}\n"
        "rusage time\n"
        ".endc\n"
        ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line) and "warning" not in line.lower()]
    if done.returncode or bad:
        raise SimulationError(f"{folder}/run.log: {bad[0] if bad else 'ngspice exit ' + str(done.returncode)}")
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-0-9.]+)", log)}
    # a dc sweep of temp reports its first temperature only; its caller checks the sweep's points
    asked = {float(temp[0])} if isinstance(temp, (list, tuple)) else {float(temp)}
    if temps != asked:
        raise SimulationError(f"{folder}/run.log: ran at {sorted(temps)} C, {temp} C asked")
    if not wave_file.is_file():
        raise SimulationError(f"{folder}: ngspice wrote no waveform")
    return wave_file


def bench_drive(bias):
    """Supplies through 0.5 ohm and the bias current with 50 Mohm of source resistance."""
    return "\n".join([
        "v_vdd vdd_source 0 {vsupply}",
        "r_vdd vdd_source vdd 0.5",
        "v_vdds vdds_source 0 {vsupply}",
        "r_vdds vdds_source vdds 0.5",
        "v_reference reference 0 {vsupply}",
        f"i_bias reference ibias {bias:.5e}",
        "r_bias reference ibias 50meg",
    ])


def top_body(trim, code, en_at=20e-9, en_drop=None, en_back=None, bias=BIAS):
    """The analog top with its bench drive, logic pins through 1 kohm, the ring
    off, and the clock and ring outputs loaded as in the SoC."""
    edge = 1e-9
    points = [(0, 0), (en_at, 0), (en_at + edge, 1)]
    if en_drop is not None:
        points += [(en_drop, 1), (en_drop + edge, 0), (en_back, 0), (en_back + edge, 1)]
    pwl = " ".join(f"{time:.4e} {{vsupply*{level}}}" for time, level in points)
    levels = bits(trim, 8, "trim") | bits(code, 6, "code") | {"ring_en": 0}
    ports = " ".join(["vdd vdds 0 ibias en ring_en"] + [f"trim{index}" for index in range(8)]
                     + [f"code{index}" for index in range(6)] + ["clk_out ring_clk"])
    return "\n".join([
        bench_drive(bias),
        f"v_en en_drive 0 pwl({pwl})",
        "r_en en_drive en 1k",
        logic_sources(levels),
        f"x_top {ports} surtick_analog",
        "* clock tree input and the controller's ring counter",
        "x_clock_load clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85",
        "x_ring_load ring_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1",
    ])
