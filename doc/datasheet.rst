surtick datasheet
=================

surtick is an 8 MHz RC relaxation-oscillator clock for SKY130, meant to
replace a crystal for sampling and system timing in a wearable biosensor
SoC. A chopped RC core sets the period, a coarse capacitor bank is trimmed
once at test, and a fine bank is set once after power-up by a small
controller that reads temperature from an inverter ring. The clock holds
its 27 C frequency within the limits below from -20 to 85 C on a 1.62 to
1.98 V supply, except where the tables say that a figure is missed.

Every figure names its run and says whether it comes from the real-number
model, the schematic or the extracted layout. "Extracted" means rc_core,
bias_mirror and comparator extracted from their layout (capacitance only),
with phase_latch, sense_regulator and sense_ring as schematics.

Block diagram
-------------

::

   ibias ─► bias_mirror ─ia,ib─► rc_core ─na,nb─► comparator ─cmp─► phase_latch ─► clk_out
                │                 ▲  ▲  ▲                               │
                │        trim[7:0] code[5:0] phi1,phi2 ◄────────────────┘
                └─istack─► sense_regulator ─vreg─► sense_ring ─ring_clk─► surtick_ctrl
                                ▲ ring_en ◄───────────────────────────────┘  ▲ clk, en, en_cal,
                                                                            trim, slope, count27

Two equal currents from bias_mirror feed the comparator inputs na and nb.
In one phase the resistor hangs on na and sets Vref = IA·R while a
capacitor side ramps on nb; when nb crosses na the phase latch swaps the
chopper switches, the ramped side is reset and the other side ramps on na
against R on nb. The current ratio and the comparator's offset cancel to
first order, and

.. math::

   f = \frac{1}{2 R C + 2 \tau}

with C one side's capacitance and τ the loop delay from the crossing to the
swap. A calibration counts ring cycles over 32 clock periods and sets

.. math::

   code = \mathrm{clamp}\left(32 + \mathrm{round}\left(slope \cdot (count - count27)
          \cdot \frac{N_0 + trim}{256 (N_0 + T_0)}\right), 0, 63\right)

with N0 = 94 and T0 = 80. It then latches the code, raises done and turns
the ring off.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.8 V (1.62 to 1.98 V), core
   * - vdds
     - supply
     - sensing path supply; joined to vdd in the SoC and kept as its own pin so that the sensing current can be measured
   * - vss
     - ground
     -
   * - ibias
     - input
     - 10 uA into the pin from the SoC's reference (see Integration)
   * - en
     - input
     - high runs the oscillator; low powers it down, discharges both sides and resets the controller. en is the controller's only reset, so it must be low while vdd comes up. With en held high, a calibration needs an en_cal edge
   * - en_cal
     - input
     - a rising edge, or a high level when en rises, starts one calibration; edges during a calibration are ignored
   * - trim[7:0]
     - input, static
     - coarse trim, also read by the controller
   * - slope[9:0]
     - input, static
     - signed slope in codes per count at the typical trim, two's complement with 8 fraction bits; the design value is 77 (0.301 codes per count)
   * - slope_hot[9:0]
     - input, static
     - slope used when the count is below count27 (above 27 C), same format as slope; equal to slope gives the single-slope code
   * - count27[11:0]
     - input, static
     - ring count stored at 27 C
   * - track[3:0]
     - input, static
     - 0 calibrates on en_cal only; n from 1 to 15 recalibrates every 2^(n+5) clock periods after the first calibration (see Modes)
   * - slow_en
     - input
     - high runs clk_slow; low holds it low
   * - clk_out
     - output
     - the clock, 8.00 MHz after trim
   * - code[5:0]
     - output
     - fine code in use
   * - done
     - output
     - set when the code is latched; cleared by the next calibration or by en low
   * - clk_slow
     - output
     - clk_out divided by 244 + 9/64, 32.768 kHz at 8.00 MHz

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - vdd, vdds
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - ibias
     -
     - 10
     -
     - uA
   * - ibias change from its 27 C value over temperature (see Integration)
     -
     -
     - ±1
     - %
   * - clk_out load (clock tree input)
     -
     - 50
     -
     - fF

Electrical characteristics
--------------------------

Figures are from the clean-clone sign-off run on commit 1fb4fd6
(``signoff run signoff/surtick.toml`` through ``.ci/run``): "ext" on the
extracted core, "model" from the sweep bench's real-number model with the
controller, its parameters from block runs of the extracted core at the
same corner. Figures in bold miss their limit.

.. list-table::
   :header-rows: 1
   :widths: 40 10 12 12 12 14

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - frequency after trim at 27 C, 1.8 V, error against 8.00 MHz (%)
     - ±0.5
     - -0.10
     - -0.24
     - -0.10
     - ext, trim bench
   * - trim stored by the tester procedure
     -
     - 80
     - 34
     - 154
     - ext, trim bench
   * - calibrated drift from -20 to 85 C at 1.8 V (%)
     - 1.0
     - 0.59
     - 0.58
     - 0.70
     - ext, cal bench
   * - the same in 5 K steps at every window phase (%)
     - 1.0
     - 0.36
     - 0.56
     - 0.64
     - model, sweep bench
   * - the same with ibias 5% below and above its 27 C value (%)
     - 1.0
     - **1.54**
     - **1.56**
     - **1.71**
     - model, sweep bench
   * - calibrated drift from 1.62 to 1.98 V at 27 C (%)
     - 0.75
     - 0.28
     - 0.17
     - 0.25
     - ext, cal bench
   * - model against transistors, calibrated, -20, 27, 85 C (%)
     - 0.3
     - 0.06
     - 0.09
     - 0.13
     - ext and model, cal bench
   * - raw drift at -20 / 85 C, before calibration (%)
     -
     - +2.41 / -3.40
     - +2.41 / -3.39
     - +2.38 / -3.37
     - ext, cal bench
   * - fine step (% of the period)
     -
     - 0.249
     - 0.342
     - 0.174
     - model's block runs, cal bench
   * - coarse step at the stored trim (% of the period)
     -
     - 0.49
     - 0.74
     - 0.37
     - ext, trim bench (the two adjacent trims that bracket 8.00 MHz)
   * - frequency sigma/mean before trim, 30 mismatch samples (%)
     - 1.5
     - 0.36
     -
     -
     - ext, osc bench
   * - supply current of vdd and vdds, running, calibration off (uA)
     -
     - 57.4
     -
     -
     - ext, osc bench
   * - controller current at 8 MHz, ring stopped (uA)
     -
     - 25.5
     -
     -
     - flow's power report, typical library
   * - supply current of the IP, the two above together (uA)
     - 100
     - 82.9
     -
     -
     - sum of the two runs above
   * - first full period after en, worst of -20 and 85 C (us)
     - 2.0
     - 0.26
     - 0.33
     - 0.20
     - ext, startup bench
   * - calibration time from en_cal to done (periods)
     - 80
     - 47
     - 47
     - 47
     - ext, loop bench
   * - whole loop, frequency after calibration against 8 MHz (%)
     - ±0.5
     - -0.10
     -
     -
     - ext, loop bench
   * - whole loop, frequency after calibration against the corner's 27 C value (%)
     - ±1.0
     - 0.00
     - +0.02
     - -0.82
     - ext, loop bench
   * - sensing path current after calibration, 85 C (uA)
     - 0.5
     -
     -
     - 0.104
     - ext, loop bench
   * - period jitter, estimate (ps rms)
     -
     - 205
     -
     -
     - .noise estimate, see below

The whole loop runs at each corner's own temperature and supply with that
corner's trim and stored count. The specification's supply-current row
covers the whole IP, so the analog current and the controller's are given
side by side. The locked row judges the analog current alone, and the sum
is of two different runs. The controller's current is the flow's power
report on the routed netlist, and it moves between flow runs of the same
controller (28.1 uA in the run that landed the controller in commit
dfce6c1, design notes, Controller current). A power budget should take the
larger figure.

The coarse step grows as the trim falls, because each step adds the same
capacitance to a smaller total, so the table gives it at each corner's
stored trim (trims 79 to 80, 33 to 34 and 153 to 154). ``make linearity`` builds every trim and
fine code from the steps of the extracted banks' bits at trim 80, on
commit 291ca1e's working tree (the banks have not changed since). There
the coarse step is 0.50% (tt), 0.52% (ss_cold) and 0.47% (ff_hot) of the
period on average, its worst carry (127 to 128) lies 0.32, 0.22 and 0.42
steps from the mean, and the fine bank's 31 to 32 step 0.36, 0.28 and 0.49
fine steps from its mean. The bank's linearity at each corner's own trim
waits for the linearity run with every block drawn, and is listed as open.
rc_core's own rows hold the carry steps in the bank's own bench (see the
README).

Curves
------

The curves are drawn by ``doc/curves.py`` (as ``make curves`` runs it) from
the sweep and startup benches' folders of the clean-clone run on commit
1fb4fd6: the model's sweeps at each corner, and a start-up run of the
extracted core at tt and -20 C.

.. image:: curve_temperature.png

.. image:: curve_code.png

.. image:: curve_supply.png

The model's supply sweep holds the ramp time at its 1.8 V value and moves
only the loop delay and the ring with supply, so its figures differ from
the transistors' above (0.23% against 0.28% at tt, 0.35% against 0.17% at
ss_cold).

.. image:: curve_startup.png

Drawn core
----------

rc_core (21,580 um²), bias_mirror (4,658 um²) and comparator (737 um²) are
drawn in Magic and pass DRC in KLayout and Magic and LVS in Netgen.

.. image:: layout_rc_core.png

.. image:: layout_bias_mirror.png

.. image:: layout_comparator.png

Error budget
------------

The ±1% of the temperature row is allocated as the plan's budget gives it
and set against the contributions measured so far (``python3 -m
surtick.budget doc/budget_measured.toml --partial``). Lines with no
measurement are printed as such.


.. list-table:: Temperature row, ±1.0% of the 27 C value from -20 to 85 C at 1.8 V
   :header-rows: 1
   :widths: 40 10 10 30 10

   * - Line
     - Allocated, %
     - Worst measured, %
     - Seen at
     - Within
   * - sensor gain spread between corners and parts, 5% of the raw drift
     - 0.19
     - not measured
     -
     -
   * - resistor, delay and count curvature left after the straight-line correction
     - 0.20
     - not measured
     -
     -
   * - bank quantization, half the largest fine step (0.32% at ss_cold)
     - 0.16
     - 0.171
     - ss_cold (clean-clone sign-off run on commit 1fb4fd6, extracted core)
     - no
   * - head model uncertainty, heads at most 5% of R
     - 0.10
     - 0.47
     - tt (make head-model design run on commit fc29f2b and clean-clone sign-off run on commit 7ca7799, extracted core with the earlier bias_mirror)
     - no
   * - correction gain error left after the trim factor
     - 0.10
     - not measured
     -
     -
   * - sensor resolution, one count at each end of the window
     - 0.10
     - not measured
     -
     -
   * - chopping residue and switch charge injection
     - 0.05
     - not measured
     -
     -
   * - ibias within 5% of its 27 C value over temperature, through the stack
     - 0.10
     - 1.175
     - tt (clean-clone sign-off run on commit 1fb4fd6, model from block runs of the extracted core)
     - no
   * - comparator delay (its straight part is corrected with the resistor's drift and its bend is in the curvature line)
     - 0.00
     -
     -
     -
   * - supply (the row is taken at 1.8 V, and supply has a row of its own)
     - 0.00
     -
     -
     -
   * - margin
     - 0.00
     -
     -
     -
   * - worst-case sum of the lines, margin included
     - 1.00
     - not all measured
     -
     -
   * - root-sum-square of the lines, margin left out
     - 0.3797
     - not all measured
     -
     -
   * - the row as measured, against its limit
     - 1.00
     - 0.696
     - ff_hot (clean-clone sign-off run on commit 1fb4fd6, extracted core)
     - yes

.. list-table:: Supply row, ±0.75% from 1.62 to 1.98 V at 27 C
   :header-rows: 1
   :widths: 40 10 10 30 10

   * - Line
     - Allocated, %
     - Worst measured, %
     - Seen at
     - Within
   * - comparator delay
     - 0.20
     - not measured
     -
     -
   * - one fine code from the sensor through the regulator
     - 0.36
     - not measured
     -
     -
   * - mirror and switches
     - 0.05
     - not measured
     -
     -
   * - margin
     - 0.14
     -
     -
     -
   * - worst-case sum of the lines, margin included
     - 0.75
     - not all measured
     -
     -
   * - root-sum-square of the lines, margin left out
     - 0.4148
     - not all measured
     -
     -
   * - the row as measured, against its limit
     - 0.75
     - 0.278
     - tt (clean-clone sign-off run on commit 1fb4fd6, extracted core)
     - yes

.. list-table:: Trim row, ±0.5% of 8.00 MHz at 27 C and 1.8 V
   :header-rows: 1
   :widths: 40 10 10 30 10

   * - Line
     - Allocated, %
     - Worst measured, %
     - Seen at
     - Within
   * - half a coarse step
     - 0.375
     - 0.369
     - ss_cold (clean-clone sign-off run on commit 1fb4fd6, trim bench's adjacent trims, extracted core)
     - yes
   * - margin
     - 0.125
     -
     -
     -
   * - worst-case sum of the lines, margin included
     - 0.50
     - 0.369
     -
     -
   * - root-sum-square of the lines, margin left out
     - 0.375
     - 0.369
     -
     -
   * - the row as measured, against its limit
     - 0.50
     - -0.241
     - ss_cold (clean-clone sign-off run on commit 1fb4fd6, extracted core)
     - yes

The budget's tool reports three temperature lines over their allocation:
ibias at ±5% (the specification of the SoC's reference here is ±1%), the
bank quantization at ss_cold, and the head model uncertainty at tt. The
head model line is from the design before the present bias_mirror, where
the original head model moved the calibrated drift at tt from 0.43% to
0.90% (both within the row), and it has not been rerun since. The row
itself is met at every corner. The gain spread and the curvature have no
measurement of their own yet, and the model's sweep shows them together
(see Curves). Half a coarse step is taken at each corner's stored trim.


Modes
-----

Every mode pin at its default (slope_hot equal to slope, track at 0,
slow_en low) gives the behaviour that the electrical characteristics
above describe.

Two slopes
   The calibrated error of a single slope is bowed: both ends of the
   temperature range read low at every corner, because the resistor's
   curvature and the ring's differ. slope_hot is used when the count lies
   below count27 (above 27 C) and slope when it lies at or above it. The
   recommended pins are slope = 62 and slope_hot = 89 (0.242 and 0.348
   codes per count). The pair was chosen from the best cold and hot slopes
   that the cal bench prints at tt, ss_cold and ff_hot and on the fixed-seed
   mismatch samples at tt. On the extracted core the best pairs are
   65.25 / 92.75 at tt, 77.25 / 99.25 at ss_cold and 61.75 / 97.75 at
   ff_hot. The stored count is searched with both pins set, as in the
   single-slope procedure. A part's own best pair can be found at test by
   calibrating at two further temperatures, but the recommended pair needs
   no such step.

   The cal bench calibrates at -20, 27 and 85 C alone, with the counts
   that its separate sensor and oscillator runs give. There the
   recommended pair gives 0.063%, 0.250% and 0.169% at tt, ss_cold and
   ff_hot, where one slope gives 0.594%, 0.577% and 0.696%. Those three
   points do not bound the range, because the two-slope error is no longer
   largest at the ends. Over -20 to 85 C in 5 K steps at every window
   phase, the model with the controller gives 0.302%, 0.475% and 0.293%
   with the pair (worst at 45, -10 and 80 C), against 0.361%, 0.563% and
   0.642% with one slope (sweep bench). Both sets are from the clean-clone
   run on commit 1fb4fd6, with the stored count rounded down as the Tester
   procedure gives it.

Tracking
   With track = n (1 to 15) the controller starts a recalibration every
   2^(n+5) clock periods, counted from one start to the next, once the
   first calibration has finished. A tracking recalibration keeps the code
   in use and done stays high. The count, taken at that code, is converted
   to its code-32 value by the exact ratio
   (N0 + trim) / (N0 + trim + ρ'·(code - 32)), and the code then moves at
   most one LSB toward the code that the converted count gives, so the
   clock never steps by more than one fine step (0.17% to 0.34%). A rising
   edge of en_cal always aborts a tracking recalibration and starts a full
   calibration from code 32 with done low. track may change at any time
   and takes effect at the next interval. The sensing path runs for 44
   periods of every interval. Its average current is below, from the
   whole-loop runs' vdds current while ring_en is high (8.39 uA at tt,
   8.70 uA at ss_cold, 8.45 uA at ff_hot) and after done (0.104 uA at
   ff_hot), in the clean-clone run on commit 1fb4fd6.

   .. list-table::
      :header-rows: 1

      * - track
        - interval, periods
        - interval at 8 MHz
        - average sensing current, worst corner, uA
      * - 1
        - 64
        - 8 us
        - 6.0
      * - 2
        - 128
        - 16 us
        - 3.1
      * - 3
        - 256
        - 32 us
        - 1.6
      * - 4
        - 512
        - 64 us
        - 0.84
      * - 5
        - 1,024
        - 128 us
        - 0.47
      * - 6
        - 2,048
        - 256 us
        - 0.29
      * - 10
        - 32,768
        - 4.1 ms
        - 0.12
      * - 15
        - 1,048,576
        - 131 ms
        - 0.10

   track = 5 is the least setting that keeps the average within the
   specification's 0.5 uA for the sensing path. At one LSB (about 4 K of
   raw drift) a recalibration, track = 15 follows about 30 K a second.

   The sweep bench's tracking record runs the model with the controller
   at track = 1 and the two-slope pins from -20 to 85 C and back at 1 K an
   interval. Then, at -20 C, the supply runs from 1.62 to 1.98 V and back
   over 100 intervals and steps by 0.18 V up to 1.8 V. In the clean-clone
   run on commit
   1fb4fd6 its largest error against the 27 C value is 0.36%, 0.59% and
   0.46% at tt, ss_cold and ff_hot. No step that the controller makes
   between periods exceeds one fine code, and a step across a change of
   the record's own temperature or supply, which moves the raw clock as
   well, reaches 1.13 codes (ss_cold). At -20 C on ss_cold and ff_hot the tracked code
   alternates between two adjacent codes, only one of which en_cal gives
   there (37 and 38 against 38, 46 and 47 against 46). That row is open.

   .. image:: curve_tracking.png

clk_slow
   clk_out is divided by 244 or 245 under a 6-bit accumulator that adds 9
   each slow period and uses 245 on its carry, so the average ratio is
   exactly 15625/64 and clk_slow's error is the oscillator's own. A slow
   period is 122 clock periods high and 122 or 123 low: 30.500 or
   30.625 us at 8.00 MHz, 30.518 us (32.768 kHz) on average, with a duty
   of 50.0% or 49.8%. slow_en is sampled at the end of a low phase, so
   clk_slow starts and stops without a runt pulse, and it is held low while
   slow_en is low.

Tester procedure
----------------

Each part is trimmed and its stored count found once, at 27 C and 1.8 V,
with en high and the fine code at its reset value of 32.

1. Coarse trim. The tester writes trim, measures clk_out's frequency and
   moves trim by secant steps on the period, which is close to linear in
   trim, until two adjacent codes bracket 8.00 MHz; the one nearer 8.00 MHz
   is stored, so the trimmed clock lies within half a coarse step of
   8.00 MHz. The search starts at the typical trim of 80 and needs three or
   four measurements. The coarse step grows as the trim falls (see
   Electrical characteristics), so half a step is largest at ss_cold's trim
   of 34, the lowest of the corners, at 0.37%. A part whose trim lies below
   34 has a larger step, and the bank's linearity at each corner's own trim
   is still open.
2. Stored count. With the stored trim and the design slope on the pins (or
   both two-slope pins, for that mode), the tester writes an estimate to
   count27, raises en_cal, waits for done and reads code. The estimate
   moves against the code's offset from 32 until the code reads 32. Both
   edges of the band of estimates that read 32 are then found by doubling
   steps and bisection, and their midpoint, rounded down, is stored. Every
   figure of this datasheet is taken at that count. With two slopes the
   band is wider on the cold side and its midpoint can fall on a half, so a
   tester that rounds up stores one count more. The band is three to five
   counts wide, and the search takes 17 to 19 calibrations from a first
   estimate of 2048 (``surtick/tester.py`` run on the cal bench's 27 C
   counts of 283, 286 and 267 from the same run).

The tester needs a frequency counter on clk_out (0.01% in 1 ms of gate
time, 8,000 periods), the 10 uA ibias, and write access to trim and count27
in the part's non-volatile memory. One calibration lasts 46 clock periods
(5.75 us), so the stored count takes about 0.11 ms, and with five 1 ms
frequency measurements the whole procedure takes under 10 ms of tester time
per part. ``surtick/tester.py`` holds both searches as the benches run them.

Integration
-----------

ibias
   10 uA sunk into the pin from the SoC's reference. The oscillator's period
   does not depend on its value to first order, but the sensing ring's
   count does, through the diode stack that sets the ring's supply. A 5%
   change moves the count by 12 to 17 at -20 and 85 C, three to seven
   codes (the sweep bench's ring runs at each ibias). The SoC's reference
   should hold ibias within ±1% of its 27 C value from -20 to 85 C. At ±5%
   the model's calibrated drift grows to the figures in the table above,
   1.00% to 1.18% more than at nominal ibias. Scaled linearly, ±1% adds
   about 0.20% to 0.24%, an estimate within the temperature row's margin
   at ff_hot, where the cal bench reads 0.70% against the row's 1.0%. All
   these figures are from the clean-clone run on commit 1fb4fd6. The
   current still flows into the input diode while en is low, so the SoC
   turns its reference off to save it.

vdds
   Joined to vdd in the SoC. It is a pin of its own so that the sensing
   path's current (about 0.1 uA after calibration) can be measured.

en and en_cal
   en is the controller's only reset, so it must be low while vdd comes
   up. With en held high, a calibration needs an en_cal edge. An en_cal
   level already high when en rises counts as an edge, but with en and
   en_cal both tied high from power-up a calibration may never start, and
   code and done keep whatever state the flops power up in. clk_out's
   first full period ends within 0.35 us of en rising (startup bench in the
   clean-clone run on commit 1fb4fd6, worst 0.33 us at ss_cold and -20 C).
   en_cal is synchronized to clk_out, so its pulse must last at least one
   clock period (125 ns). A rising edge of en_cal, or en_cal high when en
   rises, starts one calibration; done rises 46 periods later and stays
   high until the next calibration starts or en falls. Edges of en_cal
   during a calibration are ignored. en low resets the controller, and the
   code returns to 32.

Recalibration
   A calibration sets the code to 32 for its 46 periods and then to the new
   code. On a part running away from 27 C the clock therefore steps by the
   old code's offset from 32, 0.25% a code, for 5.75 us and back: about
   2.7% (11 codes) at -20 C and 3% (12 codes) at 85 C at tt (cal bench in
   the clean-clone run on commit 1fb4fd6). A system that
   cannot tolerate the step uses tracking (see Modes), which keeps the code
   in use while it measures and moves it by at most one LSB.

Jitter (estimate)
-----------------

The figures below are an estimate from a small-signal .noise analysis at
the comparator's trip point (``make jitter``, tt, 27 C, 1.8 V, schematic
blocks), not a measurement: ngspice has no periodic noise analysis and its
devices are silent in transient. The deck holds the bias mirror, the core's
resistor path and side, and the comparator at the crossing, with a small
source that cancels the comparator's offset and serves as the noise input.
The run was made on the working tree of commit 291ca1e, before the present
bias_mirror (the kick-free istack copy and the pbias bypass), and has not
been rerun since.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - input-referred noise, 10 kHz to 140 MHz
     - 691 uV rms
   * - of which the core resistor
     - 155 uV rms
   * - ramp slope at the crossing (10 uA into 2.1 pF)
     - 4.78 mV/ns
   * - timing noise of one crossing
     - 145 ps rms
   * - period jitter, two independent crossings
     - 205 ps rms (0.16% of the period)

The band ends at 140 MHz, the noise bandwidth that transient runs with an
added white noise of known density gave for the overdriven comparator on
this ramp (131 to 152 MHz). Ending it at the comparator's 10 MHz
small-signal bandwidth would give 61 ps a crossing. The ramp current's own
noise (about 230 uV) and the side's reset noise (about 44 uV) are not in the
figure and would raise it to about 153 ps a crossing. The kit gives the poly
resistors thermal noise only: a single res_high_po segment's integrated
noise equals 4kTR over its band (ratio 1.000, ``benches/jitter_resistor.sp``),
and its 1/f share is zero, which real poly does not promise. The
comparator's load mirror carries most of the noise (70% of the power with
the input pair), the bias mirror 25% and the resistor 5%.
