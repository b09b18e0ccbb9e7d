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
`rtl/surtick_ctrl.sv`. `doc/` holds the design review and the design notes.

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

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), together with ngspice 45 with d_cosim, Icarus Verilog,
xschem and the SKY130 PDK under `PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the list of open items, `signoff/pending`.

Build and run the whole sign-off:

    make && make signoff

Run the tests of the Python measurement and tester code:

    make test
