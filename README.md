# surtick

surtick is an 8 MHz RC relaxation-oscillator clock IP on SKY130 for a
wearable biosensor SoC. It replaces a crystal for sampling and system timing.
A chopped RC core sets the period, a coarse capacitor bank is trimmed once at
test, and a fine bank is set once after power-up by a small controller that
reads temperature from an inverter-ring sensor. The clock holds 8.00 MHz
within the specification's limits from -20 to 85 C on a 1.62 to 1.98 V
supply.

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

`make` builds every view under `build/`: the top netlist in `build/xschem/`,
the controller in `build/rtl/` and the GDS of the drawn blocks in
`build/layout/`. signoff extracts the drawn blocks (capacitance only) into
`build/signoff/NAME/` when it runs, and every row of
`signoff/surtick.toml` then simulates the extracted rc_core, bias_mirror and
comparator with the other blocks as schematics.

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

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated
in ngspice with the kit's models by `signoff run signoff/surtick.toml` in a
clean clone through `.ci/run` (verdict SIGNOFF OPEN, every failure on the
list of open items). The corners are
tt (1.8 V, 27 C), ss_cold (ss devices, high R and C, 1.62 V, -20 C) and
ff_hot (ff devices, low R and C, 1.98 V, 85 C). Rows marked as extracted in
the specification are still judged on the schematic.

| row (bench) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim accuracy, % (trim) | ±0.5 | +0.107 (trim 114) | +0.062 (trim 57) | +0.126 (trim 205) |
| drift over -20 to 85 C after calibration, % (cal) | 1.0 | 0.443 | 0.376 | 0.352 |
| the same with ibias ±5% over temperature, % (cal) | 1.0 | 0.719 | 0.474 | 0.807 |
| drift over 1.62 to 1.98 V after calibration, % (cal) | 0.75 | 0.274 | 0.126 | 0.279 |
| raw drift at -20 / 85 C, % (cal) | | +1.44 / -2.07 | +1.41 / -2.03 | +1.42 / -1.74 |
| best slope at the corner, LSB (cal) | | 52.25 | 62.5 | 50 |
| frequency sigma/mean, 30 mismatch samples, % (osc) | 1.5 | 0.886 | | |
| supply current, calibration off, uA (osc) | 100 | 48.9 | | |
| first full period after en, worst of -20 and 85 C, us (startup) | 2.0 | 0.250 | 0.324 | 0.190 |
| whole loop: frequency after calibration against 8 MHz, % (loop) | ±0.5 | +0.103 | | |
| whole loop: done, ring stopped, clock runs on (loop) | 1 | 1 | 1 | 1 |
| whole loop: RC periods from en_cal to done (loop) | 80 | 47 | 47 | 47 |
| sensing path current after done, uA (loop) | 0.5 | | | 0.098 |
| vreg change from 1.62 to 1.98 V, mV (regulator) | 5 | 3.30 | 4.30 | 2.68 |
| model against transistors, % (cal) | 0.3 | not built | not built | not built |

The stretch rows are met as well: 0.5% over temperature and 0.3% over supply
at all three corners. The loop bench carries the typical trim (114) and the
stored count of tt (251), so its frequency is judged at tt alone. The
design slope is 52 LSB (0.203 codes per count), the minimax of the best
slopes of the three corners. What is not built yet (the drawn core, the
real-number model, the logic bench and flow, the error budget, the
datasheet and the planted faults) is listed in `signoff/pending`.

That run took 42 minutes of wall time on 8 cores, against an aim of 30, and
254 CPU-minutes for the build, the tests and the sign-off together, as
`.ci/run` prints them. ngspice's analysis time, which is the wall clock of
each run and grows when runs share cores, came to 169 minutes for the cal
bench (60 at ff_hot, its longest point), 78 for the osc bench, 47 for the
loop bench (16.9 at ss_cold, its longest run) and 32 for the startup bench.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.8 V (1.62 to 1.98 V), core |
| vdds | supply | sensing path supply, joined to vdd in the SoC and kept as its own pin |
| vss | ground | |
| ibias | input | 10 uA into the pin from the SoC's reference; within 5% of its 27 C value from -20 to 85 C. It still flows into the input diode while en is low, so the SoC turns its reference off to save it |
| en | input | high runs the oscillator; low powers it down, discharges both sides and resets the controller |
| en_cal | input | a rising edge, or a high level when en rises, starts one calibration; edges during a calibration are ignored |
| trim[7:0] | input, static | coarse trim, also read by the controller |
| slope[9:0] | input, static | signed slope in codes per count at the typical trim, 8 fraction bits; the design value is 52 |
| count27[11:0] | input, static | ring count stored at 27 C |
| clk_out | output | the clock, 8.00 MHz after trim |
| code[5:0] | output | fine code in use |
| done | output | set when the code is latched; cleared by the next calibration or by en low |

## Tester procedure

At 27 C and 1.8 V with the fine code at 32, the trim that puts the clock
nearest 8.00 MHz is found by secant steps on the period and stored. The
stored count is then found at the design slope: the controller calibrates
with a first estimate on count27, the estimate moves against the code's
offset from 32 (by the slope's sign) until the code reads 32, both edges of
the band of estimates that read 32 are found, and their midpoint is stored.
`surtick/tester.py` holds both searches, and the trim and cal benches use
them.

## Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), together with ngspice 45 with d_cosim, Icarus Verilog,
xschem, Magic, Netgen, KLayout and the SKY130 PDK under `PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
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
| `make mismatch` | the tester procedure and calibration on 8 fixed-seed mismatch samples at tt |
| `make pictures` | the layout pictures in `doc/` |
