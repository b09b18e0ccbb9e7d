"""The datasheet's curves from the sweep and startup benches' run folders:
curves.py RUNS OUT, where RUNS holds one signoff sim output folder per corner."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.6, 3.4)


def records(runs):
    found = {}
    for corner in CORNERS:
        paths = sorted((runs / corner).glob("spec/sweep/*/sweep.json"))
        if len(paths) != 1:
            raise SystemExit(f"curves: {runs / corner} holds {len(paths)} sweep records, one needed")
        found[corner] = json.loads(paths[0].read_text())
        table = paths[0].with_name("track.txt")
        if not table.is_file():
            raise SystemExit(f"curves: {table} is missing (the sweep's tracking record did not run)")
        found[corner]["track"] = [[float(value) for value in line.split()] for line in table.read_text().splitlines()
                                  if line and not line.startswith("#")]
    return found


def raw_at_27(raw):
    """The raw clock at 27 C, or between the sweep's 25 and 30 C points in
    records that lack it."""
    if "27.0" in raw:
        return raw["27.0"]
    return raw["25.0"] + (raw["30.0"] - raw["25.0"]) * 2 / 5


def deviation(values, reference):
    return [(value / reference - 1) * 100 for value in values]


def temperature(found, out):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner, record in found.items():
        temps = sorted(record["temperature"], key=float)
        points = [float(temp) for temp in temps]
        raw = [record["raw"][temp] for temp in temps]
        axes.plot(points, deviation(raw, raw_at_27(record["raw"])), "--", color=STYLE[corner], linewidth=1)
        for index in (0, 1):
            calibrated = [record["temperature"][temp][index][2] for temp in temps]
            axes.plot(points, deviation(calibrated, record["reference_hz"]), "-", color=STYLE[corner],
                      label=corner if index == 0 else None)
    axes.axhspan(-1, 1, color="0.92", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f / f(27 C) - 1 (%)")
    axes.set_title("raw (dashed) and calibrated, model, 1.8 V", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "curve_temperature.png", dpi=100)


def supply(found, out):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner, record in found.items():
        supplies = sorted(record["supply"], key=float)
        points = [float(vdd) for vdd in supplies]
        for index in (0, 1):
            values = [record["supply"][vdd][index][2] for vdd in supplies]
            axes.plot(points, deviation(values, record["reference_hz"]), "-o", markersize=3, color=STYLE[corner],
                      label=corner if index == 0 else None)
    axes.axhspan(-0.75, 0.75, color="0.92", zorder=0)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("f / f(1.8 V) - 1 (%)")
    axes.set_title("calibrated at 27 C, model (ramp time held at its 1.8 V value)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "curve_supply.png", dpi=100)


def code(found, out):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner, record in found.items():
        temps = sorted(record["temperature"], key=float)
        axes.step([float(temp) for temp in temps], [record["temperature"][temp][0][1] for temp in temps],
                  where="mid", color=STYLE[corner], label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("fine code")
    axes.set_title("code after calibration, model, 1.8 V", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "curve_code.png", dpi=100)


def tracking(found, out):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner, record in found.items():
        rows = record["track"]
        times = [row[0] * 1e-3 for row in rows]
        axes.fill_between(times, [row[4] for row in rows], [row[5] for row in rows], step="post",
                          color=STYLE[corner], alpha=0.6, linewidth=0, label=corner)
    axes.axhspan(-1, 1, color="0.92", zorder=0)
    temperature = axes.twinx()
    rows = found["tt"]["track"]
    temperature.step([row[0] * 1e-3 for row in rows], [row[1] for row in rows], where="post", color="0.4",
                     linestyle=":", linewidth=1)
    temperature.set_ylabel("temperature (C), dotted")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("f / f(27 C) - 1 (%)")
    axes.set_title("tracking at track = 1, model, two slopes; the supply moves last, at -20 C", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "curve_tracking.png", dpi=100)


def startup(runs, out):
    paths = sorted((runs / "tt").glob("spec/startup/*27*/power_up/waves.txt")) or sorted(
        (runs / "tt").glob("spec/startup/*/power_up/waves.txt"))
    if not paths:
        raise SystemExit(f"curves: no startup waveform under {runs / 'tt'}")
    times, values = [], []
    for line in paths[0].read_text().splitlines():
        fields = line.split()
        times.append(float(fields[0]) * 1e6)
        values.append(float(fields[1]))
    figure, axes = plot.subplots(figsize=SIZE)
    axes.plot(times, values, color="tab:blue", linewidth=1)
    axes.axvline(0.1, color="0.5", linestyle=":")
    axes.set_xlabel("time (us), en rises at 0.1 us")
    axes.set_ylabel("clk_out (V)")
    axes.set_title(f"start-up, extracted core, tt, {paths[0].parts[-3].split('_')[-1]} C", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "curve_startup.png", dpi=100)


def main(runs, out):
    runs, out = Path(runs), Path(out)
    found = records(runs)
    temperature(found, out)
    supply(found, out)
    code(found, out)
    tracking(found, out)
    startup(runs, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: curves.py RUNS OUT")
    main(*sys.argv[1:])
