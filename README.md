# surtick

surtick is an 8 MHz RC relaxation-oscillator clock IP on SKY130 for a
wearable biosensor SoC. It replaces a crystal for sampling and system timing.
A chopped RC core sets the period, a coarse capacitor bank is trimmed once at
test, and a fine bank is set once after power-up by a small controller that
reads temperature from an inverter-ring sensor. The clock is designed to
hold 8.00 MHz within ±1% from -20 to 85 C on a 1.62 to 1.98 V supply; the
results below say where the drawn design does not yet.

```
 ibias ─► bias_mirror ─ia,ib─► rc_core ─na,nb─► comparator ─cmp─► phase_latch ─► clk_out
              │                 ▲  ▲  ▲                               │
              │        trim[7:0] code[5:0] phi1,phi2 ◄────────────────┘
              └─istack─► sense_regulator ─vreg─► sense_ring ─ring_clk─► surtick_ctrl
                              ▲ ring_en ◄───────────────────────────────┘  ▲ clk, en, en_cal,
                                                                          trim, slope, count27
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, placed by
the xschem schematic `xschem/surtick_analog.sch`. The controller is
`rtl/surtick_ctrl.sv`. rc_core, bias_mirror and comparator are drawn by
Magic Tcl scripts in `layout/`, and each has its own sign-off configuration
(`signoff/rc_core.toml`, `signoff/bias_mirror.toml`,
`signoff/comparator.toml`) with a bench of its own. `doc/` holds the design
review, the design notes and a picture of each drawn block.

## Getting started

The first command builds every view and shows the clock running: one
oscillator run at tt, 27 C and 1.8 V on the extracted core, which prints
the frequency (untrimmed, typical trim), the duty cycle and the supply
current in about a minute.

    make && signoff sim signoff/surtick.toml osc --corner tt --samples 0

The second runs the tests of the Python and SystemVerilog product code
(measurement, tester, budget, logic bench parsing):

    make test

The third is the whole sign-off, as CI runs it (about half an hour on 8
cores):

    .ci/run

`make` puts the top netlist in `build/xschem/`, the controller and the
model's testbench in `build/rtl/` and the GDS of the drawn blocks in
`build/layout/`. signoff extracts the drawn blocks (capacitance only) when
it runs, into `build/signoff/NAME/`, and every row of `signoff/surtick.toml`
then simulates the extracted rc_core, bias_mirror and comparator with the
other blocks as schematics. The datasheet is `doc/datasheet.rst`.

## Operation

Two equal currents feed the comparator inputs na and nb. In phase 1 the
resistor hangs on na and sets Vref = IA·R, while capacitor side 1 ramps on
nb. When nb crosses na the latch swaps the chopper switches, side 1 is reset
and side 2 ramps on na against R on nb. The current ratio and the comparator
offset cancel to first order, and f = 1 / (2RC + 2τ), with τ the loop delay.

A rising edge of en_cal (or en_cal already high when en rises) starts one
calibration. The controller powers the sensor, waits 8 clock periods, counts
ring cycles over the next 32, waits 3 more and sets

    code = clamp(32 + round(slope · (count − count27) · (N0 + trim) / (256 · (N0 + T0))), 0, 63)

It then latches the code, raises done and powers the sensor down.

Three modes follow the specification's behaviour when their pins are at
their defaults (slope_hot equal to slope, track at 0, slow_en low), and the
specification's rows are judged that way. slope_hot takes the place of slope
when the count is below count27, so a cold and a hot slope can follow the
bowed residual of a single one. With track at n > 0 the controller
recalibrates every 2^(n+5) periods with the code held, converts the count to
its code-32 value by the exact ratio (N0 + trim)/(N0 + trim + ρ'·(code - 32)),
and moves the code at most one LSB toward the result, with done high; an
en_cal edge always starts a full calibration. clk_slow divides clk_out by
244 or 245 under a 6-bit accumulator that adds 9, exactly 15625/64 on
average. The datasheet's Modes section has the settings.

## Results

The extracted column ("ext") is from `signoff run signoff/surtick.toml` in a
clean clone through `.ci/run` on commit 1fb4fd6 (verdict SIGNOFF OPEN, every
failure on the list of open items), with rc_core, bias_mirror and
comparator extracted from their layout (capacitance only) and the other
blocks as schematics. The model column ("model") is from the same run: the
sweep bench's real-number model with the controller, its parameters from
block runs of the extracted core at the corner. The schematic column
("sch") is of earlier designs and has not been rerun since: its cal, sweep
and loop rows are from `signoff sim ... --schematic` on commit fc29f2b, its
other rows from commit 955dcb9, both before the present bias_mirror (the
kick-free istack copy and the pbias bypass). The corners are tt (1.8 V,
27 C), ss_cold (ss devices, high R and C, 1.62 V, -20 C) and ff_hot (ff
devices, low R and C, 1.98 V, 85 C).

| row (bench) | limit | tt sch | tt ext | tt model | ss_cold sch | ss_cold ext | ss_cold model | ff_hot sch | ff_hot ext | ff_hot model |
|---|---|---|---|---|---|---|---|---|---|---|
| trim accuracy, % (trim) | ±0.5 | +0.033 | -0.104 (trim 80) |  | +0.306 | -0.241 (trim 34) |  | +0.135 | -0.102 (trim 154) |  |
| drift over -20 to 85 C after calibration, % (cal; model: sweep in 5 K steps) | 1.0 | 0.879 | 0.594 | 0.361 | 0.579 | 0.577 | 0.563 | **1.143** | 0.696 | 0.642 |
| the same with ibias ±5% over temperature, % (sweep) | 1.0 | **2.022** |  | **1.536** | **1.350** |  | **1.562** | **2.221** |  | **1.711** |
| the same at the two-slope pins 62 and 89, % (cal at -20, 27, 85 C; model: sweep in 5 K steps) | 0.5, stretch |  | 0.063 | 0.302 |  | 0.250 | 0.475 |  | 0.169 | 0.293 |
| drift over 1.62 to 1.98 V after calibration, % (cal; model: sweep) | 0.75 | 0.163 | 0.278 | 0.233 | 0.206 | 0.166 | 0.355 | 0.150 | 0.255 | 0.162 |
| model against transistors, calibrated at -20, 27, 85 C, % (cal) | 0.3 | 0.238 | 0.062 |  | 0.119 | 0.092 |  | 0.215 | 0.133 |  |
| raw drift at -20 / 85 C, % (cal) |  | +2.34 / -3.35 | +2.41 / -3.40 |  | +2.36 / -3.36 | +2.41 / -3.39 |  | +2.28 / -3.28 | +2.38 / -3.37 |  |
| best slope at the corner, LSB (cal) |  | 69.50 | 79.50 |  | 77.50 | 89.00 |  | 68.25 | 79.25 |  |
| best cold / hot slope at the corner, LSB (cal) |  |  | 65.25 / 92.75 |  |  | 77.25 / 99.25 |  |  | 61.75 / 97.75 |  |
| count at -20 / 27 / 85 C (cal) |  | 314 / 277 / 237 | 320 / 283 / 244 |  | 313 / 281 / 245 | 317 / 286 / 250 |  | 296 / 256 / 218 | 306 / 267 / 230 |  |
| frequency sigma/mean, 30 mismatch samples, % (osc) | 1.5 | 0.390 | 0.360 |  |  |  |  |  |  |  |
| supply current of vdd and vdds, calibration off, uA (osc) | 100 | 48.2 | 57.4 |  |  |  |  |  |  |  |
| controller current at 8 MHz, ring stopped, uA (flow, typical library) |  |  | 25.5 |  |  |  |  |  |  |  |
| first full period after en, worst of -20 and 85 C, us (startup) | 2.0 | 0.220 | 0.258 |  | 0.285 | 0.331 |  | 0.164 | 0.196 |  |
| whole loop: frequency after calibration against 8 MHz, % (loop) | ±0.5 | **+28.801** | -0.104 |  |  |  |  |  |  |  |
| whole loop: done, ring stopped, clock runs on, code within one of the cal bench's (loop) | 1 | 1 | 1 |  | 1 | 1 |  | **0** | 1 |  |
| whole loop: count and code seen (loop) |  | 226, 16 | 283, 32 |  | 350, 54 | 313, 38 |  | 125, 0 | 232, 17 |  |
| whole loop: frequency after done against the corner's 27 C value, % (loop) | ±1.0 |  | 0.00 |  |  | +0.02 |  |  | -0.82 |  |
| whole loop: RC periods from en_cal to done (loop) | 80 | 47 | 47 |  | 47 | 47 |  | 47 | 47 |  |
| sensing path current after done, uA (loop) | 0.5 |  |  |  |  |  |  | 0.096 | 0.104 |  |
| clock period change while the sensor turns on and off, % (kick) | 0.1 |  | 0.030 |  |  | 0.025 |  |  | 0.020 |  |
| vreg change from 1.62 to 1.98 V, mV (regulator) | 5 | 0.88 | 1.81 |  | 1.79 | 3.86 |  | 0.79 | 1.48 |  |
| tracking at track = 1: largest error against 27 C, % (sweep) | 1.0 |  |  | 0.362 |  |  | 0.590 |  |  | 0.458 |
| tracking: largest step between periods, LSB (sweep) | 1 |  |  | 1 |  |  | 1 |  |  | 1 |
| tracking: held conditions with a code that en_cal does not give (sweep) | 0 |  |  | 0 |  |  | **3** |  |  | **3** |

Figures in bold miss their limit; those of the ext and model columns stand
in `signoff/pending`, and the schematic's are explained below. The
specification's supply current covers the whole IP: the analog blocks draw
57.4 uA and the controller 25.5 uA, 82.9 uA in all against the 100 uA
limit, and the datasheet's Electrical characteristics say how far the
controller's figure moves between flow runs. The controller's other
rows are met in the same run: the self-checking bench around the model
reports 0 failures in 228 cases on the RTL and 223 on the synthesized
netlist, the reset test 0 unknown outputs, and the stock OpenROAD flow on
sky130hd routes with 0 violations and 0 unsafe clock crossings, with a
worst slack of 0.05 ns at the slow and 0.21 ns at the fast Liberty corner
with 5% derate.

Each drawn block's own configuration runs its bench with the block
extracted and its neighbours as schematics, and passes DRC in KLayout and
Magic and LVS (`signoff run signoff/NAME.toml` in the same clean clone,
each SIGNOFF PASS). The schematic figures are from commit 955dcb9.

| row (configuration) | limit | tt sch | tt ext | ss_cold sch | ss_cold ext | ff_hot sch | ff_hot ext |
|---|---|---|---|---|---|---|---|
| bank step at 63 to 64 and 127 to 128, worst, % (rc_core, coarse) | 0.75 | 0.637 | 0.521 | 0.647 | 0.546 | 0.619 | 0.488 |
| fine step 31 to 32 against its neighbours, LSB (rc_core, coarse) | 0.5 | 0.166 | 0.069 | 0.147 | 0.039 | 0.189 | 0.113 |
| comparator delay, worst edge, ns (comparator) | 6.25 | 3.23 | 4.60 | 3.29 | 4.72 | 3.37 | 4.78 |
| ia or ib change over 0.05 to 0.45 V, % (bias_mirror, mirror) | 0.1 | 0.029 | 0.029 | 0.024 | 0.025 | 0.044 | 0.045 |

The drawn core covers 21,580 um² (rc_core), 4,658 um² (bias_mirror) and
737 um² (comparator), pictured in `doc/layout_*.png` (made by
`make pictures`).

The design constants fit the drawn core: typical trim T0 = 80, N0 = 94, the
design slope 77 LSB (0.301 codes per count) and the two-slope pins 62 and
89. The best slopes printed at the corners span 79.25 to 89 on the
extracted core. The schematic has no wiring capacitance, so its trims are
higher (120, 61 and 217) and its best slopes lower (68 to 78) than those
of the extracted core, for which the constants were set. It missed the
temperature row at ff_hot (1.143%), which the extracted core holds
(0.696%). Its loop bench still carried the typical trim and stored count
at every corner, so its clock ran fast and its code clamped at 0 at
ff_hot.

Two rows are not met, and both are listed in `signoff/pending` with their
best figures. The project's own row for the drift over temperature with
ibias moved ±5% misses at every corner, because the ring's count follows
istack (doc/design_review.rst, W2), and the datasheet asks the SoC for
ibias within ±1%. The tracking row's code misses at ss_cold and ff_hot,
where the tracked code dithers by one LSB near a code boundary at -20 C
(doc/design_notes.rst, Tracking dithers at a code boundary). The stretch
row of ±0.5% over temperature is missed at every corner with one slope.
At the two-slope pins the cal bench and the model's sweep both read
within 0.5% (stretch rows, which gate nothing). Runs outside the sign-off
are in `doc/design_runs.rst`.

The clean-clone run of `.ci/run` on commit 1fb4fd6 took 33.1 minutes of
wall time and 168.8 CPU-minutes on 8 cores (the build, the tests and the
four sign-off runs, which run side by side), against 30 and 120. CI is
therefore over both budgets, and `signoff/pending` lists it. ngspice's
analysis time, the wall clock of each run, came to 37.1 minutes for the
cal bench, 23.0 for loop (8.5 at ss_cold), 18.9 for osc, 12.6 for sweep,
9.6 for trim, 9.0 for startup, 7.8 for kick and 2.0 for regulator, and the
planted faults took 760 s of wall time after the benches. The earlier clean-clone run on
commit 7ca7799, before the modes, the kick deck and the new bias_mirror,
took 19.9 minutes and 103.1 CPU-minutes. A later clean-clone run on commit
b690964 (documents changed only) gave the same figures in every row and
took 29.8 minutes and 144.2 CPU-minutes, so the CPU budget is missed in
both runs, and the wall time varies by about 10% from one run to the next.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.8 V (1.62 to 1.98 V), core |
| vdds | supply | sensing path supply, joined to vdd in the SoC and kept as its own pin |
| vss | ground | |
| ibias | input | 10 uA into the pin from the SoC's reference, held within ±1% of its 27 C value over temperature (see the datasheet's Integration section). It still flows into the input diode while en is low, so the SoC turns its reference off to save it |
| en | input | high runs the oscillator; low powers it down, discharges both sides and resets the controller. en is the controller's only reset, so it must be low while vdd comes up. With en held high, a calibration needs an en_cal edge |
| en_cal | input | a rising edge, or a high level when en rises, starts one calibration; edges during a calibration are ignored |
| trim[7:0] | input, static | coarse trim, also read by the controller |
| slope[9:0] | input, static | signed slope in codes per count at the typical trim, 8 fraction bits; the design value is 77 |
| slope_hot[9:0] | input, static | slope used when the count is below count27 (above 27 C), same format; equal to slope gives the single-slope code, and the recommended pair is slope 62 with slope_hot 89 |
| count27[11:0] | input, static | ring count stored at 27 C |
| track[3:0] | input, static | 0 calibrates on en_cal only; n from 1 to 15 recalibrates every 2^(n+5) clock periods after the first calibration, holding the code and moving it at most one LSB |
| slow_en | input | high runs clk_slow, low holds it low |
| clk_out | output | the clock, 8.00 MHz after trim |
| code[5:0] | output | fine code in use |
| done | output | set when the code is latched; cleared by the next calibration or by en low |
| clk_slow | output | clk_out divided by 244 + 9/64 on average, 32.768 kHz at 8.00 MHz |

## Tester procedure

At 27 C and 1.8 V with the fine code at 32, the trim that puts the clock
nearest 8.00 MHz is found by secant steps on the period and stored. The
stored count is then found at the design slope: the controller calibrates
with a first estimate on count27, the estimate moves against the code's
offset from 32 (by the slope's sign) until the code reads 32, both edges of
the band of estimates that read 32 are found, and their midpoint, rounded
down, is stored. The datasheet's Tester procedure gives the steps in full.
`surtick/tester.py` holds both searches, and the trim and cal benches use
them.

## Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), together with ngspice 45 with d_cosim, Icarus Verilog,
xschem, Magic, Netgen, KLayout, Yosys and OpenROAD-flow-scripts (under
`FLOW_HOME`, for the controller's flow), jq, and the SKY130 PDK under
`PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the list of open items, `signoff/pending`.

Build and run the whole sign-off:

    make && make signoff

Run the tests of the Python measurement and tester code:

    make test

Design runs outside the sign-off, each logged under `build/`:

| target | what it runs |
|---|---|
| `make head-model` | the cal procedure at tt and ss_cold with res_high_po's head given the original model's tc1 and tc2, through a generated copy of the kit's combined resistor models |
| `make crossings` | the drawn blocks' benches and the osc, regulator and startup benches at ff 85 C 1.62 V, ss 85 C 1.62 V, ff -20 C 1.98 V, and with the passives against the transistors (ss with low R and C, ff with high R and C) at -20 and 85 C |
| `make cal-crossings` | the whole cal procedure at both passives-against-transistors pairings |
| `make loop-tracking` | the whole loop at tt with track = 1 through its first tracking recalibration (24 us), with the code before and after it and every period in `build/loop_tracking/` |
| `make mismatch` | the tester procedure and calibration on 8 fixed-seed mismatch samples at tt |
| `make sweep-crossings` | the model's sweeps at both passives-against-transistors pairings |
| `make linearity` | every trim and fine code of the extracted banks, from one ramp run that toggles each bit, at tt, ss_cold and ff_hot |
| `make jitter` | the jitter estimate from .noise at tt (`benches/jitter.sp`) and the check that the poly resistors make noise |
| `make curves` | the datasheet's curves in `doc/` from the model's sweeps and a start-up run at each corner (needs matplotlib) |
| `make pictures` | the layout pictures in `doc/` |
