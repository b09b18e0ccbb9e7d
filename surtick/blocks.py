"""Block runs that give the real-number model its parameters at a corner.

Half a period of the oscillator is split where the phases change: the ramp
time runs from a phase's rising edge to the crossing of na and nb, and the
loop delay from that crossing to the next phase's rising edge. rc_core gives
the first with its phases driven by a phase_latch on a timed comparator
level; comparator and phase_latch give the second on a ramp from a current
into a capacitor. The resistor alone gives R against temperature, and the
sensing path gives the ring's frequency.
"""

import math

from .clock import sensor
from .design import rtl_parameter
from .measure import MeasureError, crossings, read_waveform
from .spice import BIAS, SimulationError, bench_drive, bits, logic_sources, run

EDGE = 0.5e-9
EN_AT = 20e-9
SETTLE = 0.3e-6
# the first swaps come before the mirror has settled and are not used
FIRST_SWAP = 0.12e-6
MIM_FF_PER_UM2 = 2.0
WIRE_LOADS = [
    "x_wire_na na 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43",
    "x_wire_nb nb 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43",
    "x_wire_phi1 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43",
    "x_wire_phi2 phi2 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43",
    "x_wire_pbias pbias 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1",
    "x_wire_pcasc pcasc 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1",
]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {{vsupply*{level}}}" for time, level in points) + ")"


def pin_sources(schedule, names):
    """Logic pins that step through values at given times, each through 1 kohm.

    schedule is a list of (time, value) with value an integer over names
    (least significant first)."""
    lines = []
    for index, name in enumerate(names):
        points = []
        for time, value in schedule:
            level = (value >> index) & 1
            if points and points[-1][1] == level:
                continue
            if points:
                points.append((time, points[-1][1]))
            points.append((time + EDGE, level) if points else (0.0, level))
        lines.append(f"v_{name} {name}_drive 0 {pwl(points)}")
        lines.append(f"r_{name} {name}_drive {name} 1k")
    return lines


def bank_pins(schedule):
    """trim and code pins from a schedule of (time, trim, code)."""
    trims = pin_sources([(time, trim) for time, trim, _ in schedule], [f"trim{index}" for index in range(8)])
    codes = pin_sources([(time, code) for time, _, code in schedule], [f"code{index}" for index in range(6)])
    return trims + codes


def enable():
    """en rises from a state with everything off, as it does in the product, so
    that the floating plates of the banks start where they would."""
    return f"v_en en_drive 0 {pwl([(0, 0), (EN_AT, 0), (EN_AT + EDGE, 1)])}\nr_en en_drive en 1k"


def core_pins():
    return " ".join([f"trim{index}" for index in range(8)] + [f"code{index}" for index in range(6)])


def resistance(setup, temps):
    """R (ohm) of the chopper switch and resistor from na, carrying 10 uA, at
    each temperature, from one dc sweep of temperature."""
    body = "\n".join([
        bench_drive(BIAS),
        logic_sources({"en": 1, "phi1": 1, "phi2": 0} | bits(rtl_parameter("T0"), 8, "trim") | bits(32, 6, "code")),
        f"x_core vdd 0 na nb phi1 phi2 en {core_pins()} rc_core",
        "i_r 0 r_drive 1e-05",
        "r_r_source r_drive 0 50meg",
        "v_meter r_drive na 0",
        "r_nb nb 0 10k",
    ])
    # one sweep in 1 K steps holds every whole temperature asked and 27 C
    if any(value != round(value) for value in temps):
        raise SimulationError("resistance takes whole temperatures")
    low, high = min(min(temps), 27), max(max(temps), 27)
    steps = list(range(round(low), round(high) + 1))
    wave_file = run(setup, "resistor", body, steps, setup.vdd, None, ["v(na)", "i(v_meter)"], None,
                    analysis=f"dc temp {low} {high} 1")
    rows = []
    for line in wave_file.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4:
            rows.append((float(fields[0]), float(fields[1]) / float(fields[3])))
    table = {round(temp): value for temp, value in rows}
    if set(table) != {round(value) for value in steps}:
        raise SimulationError(f"{wave_file}: dc sweep gave {sorted(table)}, {steps} asked")
    return {temp: table[temp] for temp in steps}


def ramp_times(setup, name, configs, interval, temp=27.0, vdd=None):
    """Ramp time (s) of each (trim, code) in configs, from the rising phase
    edge to the crossing of na and nb, and the ramp's slope (V/s) there. The
    phases change every interval, which should be close to the half period,
    so that each node starts its ramp from where the oscillator leaves it.

    The first config is measured on both sides, two ramps each, and the
    others on side 1 only: their pins change in the middle of the side 2 ramp
    before, which that ramp does not survive."""
    vdd = vdd or setup.vdd
    swaps = [FIRST_SWAP + index * interval for index in range(1 + math.ceil((SETTLE - FIRST_SWAP) / interval))]
    # the base ramps start on side 1, so that the config ramps fall on side 1 too
    if len(swaps) % 2 == 0:
        swaps.append(swaps[-1] + interval)
    first = len(swaps)
    # base: side 1, side 2, side 1, side 2, then a side 1 ramp that is not used; then side 2
    # (pins change) and side 1 for each other config; a run of the base alone stops after
    # one ramp on each side
    measured = 4 if len(configs) > 1 else 2
    last = first + 2 * len(configs) + 2 if len(configs) > 1 else first + 1
    swaps += [swaps[-1] + index * interval for index in range(1, last - first + 2)]
    schedule = [(0.0, *configs[0])]
    for number, config in enumerate(configs[1:]):
        change = swaps[first + 5 + 2 * number] + interval / 2
        schedule.append((change, *config))

    # phi1 until the first swap, then alternate; cmp high moves the latch to phi2
    levels = [(0.0, 0)]
    for time in swaps:
        levels += [(time, levels[-1][1]), (time + EDGE, 1 - levels[-1][1])]
    stop = swaps[-1] + interval
    body = "\n".join([
        bench_drive(BIAS),
        enable(),
        logic_sources({"ring_en": 0}),
        f"v_cmp cmp_drive 0 {pwl(levels[1:] if levels[1][0] == 0 else levels)}",
        "r_cmp cmp_drive cmp 1k",
        *bank_pins(schedule),
        "x_bias vdd vdds 0 ibias en ring_en na nb pbias pcasc istack bias_mirror",
        f"x_core vdd 0 na nb phi1 phi2 en {core_pins()} rc_core",
        "x_cmp vdd 0 nb na pbias pcasc en cmp_out comparator",
        "x_cmp_load vdd 0 cmp_out en cmp_load_phi1 cmp_load_phi2 cmp_load_clk phase_latch",
        "x_latch vdd 0 cmp en phi1 phi2 clk_out phase_latch",
        "x_clock_load clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85",
        *WIRE_LOADS,
    ])
    waves = run(setup, name, body, temp, vdd, f"{stop:.4e}",
                ["v(na)", "v(nb)", "v(phi1)", "v(phi2)"], "0.5n")
    try:
        times, na = read_waveform(waves, 1)
        _, nb = read_waveform(waves, 2)
        _, phi1 = read_waveform(waves, 3)
        _, phi2 = read_waveform(waves, 4)
        difference = [a - b for a, b in zip(na, nb)]
        starts = {1: crossings(times, phi1, vdd / 2, True), 2: crossings(times, phi2, vdd / 2, True)}

        def ramp(side, after):
            edge = min((time for time in starts[side] if time > after), default=None)
            if edge is None:
                raise MeasureError(f"no phi{side} edge after {after:g} s")
            # side 2 ramps on na, side 1 on nb
            found = crossings(times, difference, 0.0, side == 2)
            cross = min((time for time in found if time > edge), default=None)
            if cross is None or cross > edge + interval:
                raise MeasureError(f"side {side} ramp after {edge:g} s did not cross within its interval")
            ramp_node = na if side == 2 else nb
            index = next(number for number, time in enumerate(times) if time >= cross)
            slope = (ramp_node[index] - ramp_node[index - 20]) / (times[index] - times[index - 20])
            return cross - edge, slope

        # swaps[first] and on fall after the settling time; phases alternate from phi2 at the first swap
        def side_at(number):
            return 2 if number % 2 == 0 else 1

        base_runs = [ramp(side_at(number), swaps[number] - EDGE) for number in range(first, first + measured)]
        results = [(sum(value for value, _ in base_runs) / measured,
                    sum(slope for _, slope in base_runs) / measured)]
        sides = {side_at(number) for number in range(first, first + measured)}
        if sides != {1, 2}:
            raise MeasureError("base ramps did not cover both sides")
        for number in range(len(configs) - 1):
            swap = first + 6 + 2 * number
            if side_at(swap) != 1:
                raise MeasureError("a config ramp fell on side 2")
            results.append(ramp(1, swaps[swap] - EDGE))
        side_one = [value for number, (value, _) in zip(range(first, first + measured), base_runs)
                    if side_at(number) == 1]
    except (MeasureError, StopIteration) as error:
        raise SimulationError(f"{waves}: {error}") from None
    # side 1 alone against the two-side mean, so the other configs stand for both sides
    side_offset = sum(side_one) / len(side_one) - results[0][0]
    return [results[0]] + [(value - side_offset, slope) for value, slope in results[1:]]


def loop_delay(setup, capacitance, temp, vdd):
    """Delay (s) from the crossing of the comparator inputs to the next phase's
    rising edge, the mean of both polarities, on a ramp into a capacitor of
    the given size at the kit's typical MIM density, each phase loaded with
    the gates it drives in rc_core; and the ramp's slope (V/s) there."""
    side = math.sqrt(capacitance * 1e15 / MIM_FF_PER_UM2)
    wiring = phase_wiring(setup.netlist)
    release = SETTLE
    lines = [bench_drive(BIAS), enable(),
             logic_sources({"ring_en": 0} | bits(rtl_parameter("T0"), 8, "trim") | bits(32, 6, "code"))]
    # case a takes the bench's own ibias drive, case b a second one
    lines.append(f"v_release release_drive 0 {pwl([(0, 1), (release, 1), (release + EDGE, 0)])}")
    lines.append("r_release release_drive release 1k")
    for case in ("a", "b"):
        # case a ramps the comparator's inp (nb) and wakes in phi1; case b ramps inn (na) and wakes in phi2
        ramp, reference = f"ramp_{case}", f"reference_{case}"
        inputs = f"{ramp} {reference}" if case == "a" else f"{reference} {ramp}"
        lines += [
            f"x_bias_{case} vdd vdds 0 {'ibias' if case == 'a' else 'ibias_b'} en ring_en {reference} {ramp} "
            f"pbias_{case} pcasc_{case} istack_{case} bias_mirror",
            f"x_r1_{case} {reference} r1_{case} 0 sky130_fd_pr__res_high_po w=0.69 l=19.5",
            f"x_r2_{case} r1_{case} r2_{case} 0 sky130_fd_pr__res_high_po w=0.69 l=19.5",
            f"x_r3_{case} r2_{case} r3_{case} 0 sky130_fd_pr__res_high_po w=0.69 l=19.5",
            f"x_rg_{case} r3_{case} 0 sky130_fd_pr__res_generic_po w=1 l=6",
            f"x_c_{case} {ramp} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
            f"x_reset_{case} {ramp} release 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"x_cmp_{case} vdd 0 {inputs} pbias_{case} pcasc_{case} en cmp_{case} comparator",
            f"x_latch_{case} vdd 0 cmp_{case} en phi1_{case} phi2_{case} clk_{case} phase_latch",
            f"x_clock_load_{case} clk_{case} 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85",
            f"x_wire_phi1_{case} phi1_{case} 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43",
            f"x_wire_phi2_{case} phi2_{case} 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43",
            *phase_load(f"phi1_{case}", f"{case}1"),
            *phase_load(f"phi2_{case}", f"{case}2"),
            f"c_wiring_phi1_{case} phi1_{case} 0 {wiring['phi1']:.4e}",
            f"c_wiring_phi2_{case} phi2_{case} 0 {wiring['phi2']:.4e}",
        ]
    # the switches' channels sit near vref, as in rc_core
    lines += ["r_park_high vdd park 150k", "r_park_low park 0 30k"]
    lines += [f"i_bias_b reference ibias_b {BIAS:.5e}", "r_bias_b reference ibias_b 50meg"]
    body = "\n".join(lines)
    stop = release + 0.2e-6
    waves = run(setup, f"delay_{temp:g}C_{vdd:g}V", body, temp, vdd, f"{stop:.4e}",
                ["v(ramp_a)", "v(reference_a)", "v(phi2_a)", "v(ramp_b)", "v(reference_b)", "v(phi1_b)"], "0.5n")
    delays, slopes = [], []
    try:
        for first_column, phase_level in ((1, True), (4, True)):
            times, ramp_values = read_waveform(waves, first_column)
            _, reference_values = read_waveform(waves, first_column + 1)
            _, phase = read_waveform(waves, first_column + 2)
            difference = [a - b for a, b in zip(ramp_values, reference_values)]
            cross = min((time for time in crossings(times, difference, 0.0, True) if time > release), default=None)
            if cross is None:
                raise MeasureError("the ramp never crossed the reference")
            edge = min((time for time in crossings(times, phase, vdd / 2, phase_level) if time > cross), default=None)
            if edge is None:
                raise MeasureError("the latch did not change phase after the crossing")
            delays.append(edge - cross)
            index = next(number for number, time in enumerate(times) if time >= cross)
            slopes.append((ramp_values[index] - ramp_values[index - 20]) / (times[index] - times[index - 20]))
    except (MeasureError, StopIteration) as error:
        raise SimulationError(f"{waves}: {error}") from None
    return sum(delays) / 2, sum(slopes) / 2


def phase_load(net, tag):
    """The gates that one phase drives in rc_core: its chopper, side and dummy
    switches, its inverter and the reset logic's pair, channels parked."""
    nmos = "sky130_fd_pr__nfet_01v8"
    pmos = "sky130_fd_pr__pfet_01v8"

    def junctions(width):
        return f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * width + 0.58:.2f} ps={2 * width + 0.58:.2f}"

    return [
        f"x_chopper_{tag} park {net} park 0 {nmos} w=26 l=0.15 {junctions(26)}",
        f"x_side_{tag} park {net} park 0 {nmos} w=12 l=0.15 {junctions(12)}",
        f"x_dummy_{tag} park {net} park 0 {nmos} w=18 l=0.15 {junctions(18)}",
        f"x_inverter_n_{tag} inverted_{tag} {net} 0 0 {nmos} w=0.84 l=0.15 {junctions(0.84)}",
        f"x_inverter_p_{tag} inverted_{tag} {net} vdd vdd {pmos} w=1.68 l=0.15 {junctions(1.68)}",
        f"x_reset_n_{tag} reset_{tag} {net} 0 0 {nmos} w=0.42 l=0.15 {junctions(0.42)}",
        f"x_reset_p_{tag} reset_{tag} {net} vdd vdd {pmos} w=1.68 l=0.15 {junctions(1.68)}",
    ]


def phase_wiring(netlist):
    """Extracted wiring capacitance (F) of phi1 and phi2 inside rc_core, from
    the bench netlist; none when rc_core is simulated as its schematic."""
    wiring = {"phi1": 0.0, "phi2": 0.0}
    inside = False
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "rc_core"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Cc" and len(fields) >= 4:
            for net in wiring:
                if net in fields[1:3]:
                    try:
                        wiring[net] += float(fields[3])
                    except ValueError:
                        raise SimulationError(f"{netlist}: cannot read {line!r}") from None
    return wiring


def ring_frequency(setup, temp, vdd, bias=BIAS):
    return sensor(setup, f"ring_{temp:g}C_{vdd:g}V", temp, vdd, bias)
