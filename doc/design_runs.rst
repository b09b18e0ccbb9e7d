Design runs
===========

These runs are made by make targets outside the sign-off, on the extracted
rc_core, bias_mirror and comparator with the other blocks as schematics, at
the design slope of 77, N0 = 94 and T0 = 80. Their logs land under
``build/``, and failures are recorded as they came. The head-model,
crossing, pairing and mismatch runs were made on the working tree of commit
fc29f2b (the sensor of attempt 5 in the design notes), with the head-model
script's start-up file fix of the following commit.

Original head model
-------------------

``make head-model`` runs the cal procedure at tt and ss_cold with
res_high_po's contact head given the original model's tc1 = -4.3e-4 and
tc2 = +12e-6 (tnom 30), through a generated copy of the kit's combined
resistor models. The combined-model figures beside them come from
``signoff sim`` runs of the cal bench on the same working tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, head model
     - tt, combined
     - ss_cold, head model
     - ss_cold, combined
   * - trim
     - 80
     - 80
     - 34
     - 34
   * - stored count
     - 278
     - 278
     - 283
     - 283
   * - raw drift at -20 / 85 C, %
     - +2.22 / -3.46
     - +2.42 / -3.42
     - +2.22 / -3.45
     - +2.42 / -3.41
   * - best slope, LSB
     - 76.00
     - 78.00
     - 85.75
     - 86.75
   * - drift over temperature after calibration, % (row 1.0)
     - 0.901
     - 0.431
     - 0.625
     - 0.582
   * - drift over supply after calibration, % (row 0.75)
     - 0.280
     - 0.281
     - 0.174
     - 0.171

With the heads at 4% of R the raw drift moves by about 0.2% at -20 C and
0.05% at 85 C between the two model sets, against 2.5% for the earlier
head-heavy resistor. Both model sets meet the temperature row. The earlier
run of this target (design notes, Head-model runs without sign-off's
start-up file) stopped at ss_cold with the ring at its balance point.

Crossings of the ranges
-----------------------

``make crossings`` runs the drawn blocks' benches (mirror, comparator,
coarse) and the osc, regulator and startup benches at the points below.
The block benches run at the point's temperature and supply. The osc bench
runs the typical trim (80), so its frequency is untrimmed. The regulator
bench always spans 0.9 to 1.1 times the point's supply, so at a 1.62 V point
it spans 1.458 to 1.782 V, below the specified range.

.. list-table::
   :header-rows: 1

   * - Point
     - ia change, % (mirror)
     - delay, ns (comparator, row 6.25)
     - coarse step at 63 / 127, % (coarse, row 0.75)
     - fine carry, LSB (coarse, row 0.5)
     - first period, us (startup)
     - vreg change, mV (regulator)
     - untrimmed clock, MHz; current, uA (osc)
   * - ff, 85 C, 1.62 V
     - 0.049
     - 4.55
     - 0.483 / 0.351
     - 0.113
     - 0.136
     - 1.49
     - 10.53; 61.3
   * - ff, -20 C, 1.98 V
     - 0.039
     - 4.13
     - 0.486 / 0.353
     - 0.115
     - 0.184
     - 0.91
     - 11.18; 63.7
   * - ss, 85 C, 1.62 V
     - 0.025
     - 5.16
     - 0.543 / 0.390
     - 0.038
     - 0.234
     - 5.75
     - 5.80; 54.5
   * - ss devices, low R and C, -20 C
     - 0.044
     - 4.43
     - 0.470 / 0.345
     - 0.087
     - 0.196
     - 2.37
     - 11.28; 60.4
   * - ss devices, low R and C, 85 C
     - 0.051
     - 5.04
     - 0.469 / 0.344
     - 0.084
     - 0.193
     - 1.78
     - 10.64; 60.6
   * - ff devices, high R and C, -20 C
     - 0.021
     - 4.39
     - 0.558 / 0.397
     - 0.062
     - 0.305
     - 1.16
     - 6.05; 55.1
   * - ff devices, high R and C, 85 C
     - 0.021
     - 4.93
     - 0.556 / 0.396
     - 0.061
     - 0.224
     - 1.15
     - 5.71; 58.2

Every block works at every point. Every figure meets its row except the
regulator's at ss, 85 C, 1.62 V (5.75 mV against 5, and 3.66 mV with the
earlier stack's lower vreg), where the bench spans 1.458 to 1.782 V, below
the specified range. Over the specified 1.62
to 1.98 V at the same point it reads 1.80 mV (``signoff sim
benches/crossings.toml regulator --corner ss_cold --at temp=85 --at
vdd=1.8``). An earlier run of the ff, high R and C point at 85 C failed
because the osc bench's 2.1 us run held only three periods of the 4.8 MHz
untrimmed clock after settling; the bench's run has since been sized for
it. No corner is missing from the lock for these cases, because each row
held within the specified ranges.

Whole cal procedure at the two pairings
---------------------------------------

``make cal-crossings`` runs the tester procedure and the calibration at
27 C and 1.8 V with the passives against the transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss devices, low R and C
     - ff devices, high R and C
   * - trim
     - 158
     - 32
   * - stored count; count at -20 / 85 C
     - 313; 351 / 269
     - 233; 266 / 202
   * - raw drift at -20 / 85 C, %
     - +2.33 / -3.32
     - +2.41 / -3.40
   * - best slope, LSB
     - 74.00
     - 90.75
   * - drift over temperature after calibration, % (row 1.0)
     - 0.623
     - 0.842
   * - drift over supply after calibration, % (row 0.75)
     - 0.175
     - 0.036

Both pairings meet the temperature row. With the earlier sensor the ff
devices with high R and C left 1.619%.

Mismatch at tt
--------------

``make mismatch`` runs the tester procedure and the calibration on 8
fixed-seed mismatch samples at tt (signoff's seeds 1 to 8), beside the
nominal run.

.. list-table::
   :header-rows: 1

   * - Sample (seed)
     - trim
     - stored count
     - raw drift at -20 / 85 C, %
     - best slope, LSB
     - temperature, % (row 1.0)
     - supply, % (row 0.75)
   * - nominal
     - 80
     - 278
     - +2.42 / -3.42
     - 78.00
     - 0.431
     - 0.281
   * - sample 1 (1)
     - 80
     - 283
     - +2.44 / -3.43
     - 80.75
     - 0.413
     - 0.304
   * - sample 2 (2)
     - 80
     - 267
     - +2.39 / -3.39
     - 78.75
     - 0.588
     - 0.273
   * - sample 3 (3)
     - 80
     - 278
     - +2.44 / -3.42
     - 81.00
     - 0.614
     - 0.284
   * - sample 4 (4)
     - 80
     - 276
     - +2.40 / -3.38
     - 78.75
     - 0.718
     - 0.297
   * - sample 5 (5)
     - 80
     - 254
     - +2.42 / -3.42
     - 95.75
     - 0.601
     - 0.295
   * - sample 6 (6)
     - 79
     - 286
     - +2.43 / -3.42
     - 81.75
     - 0.433
     - 0.298
   * - sample 7 (7)
     - no result
     - no result
     - no result
     - no result
     - no result
     - no result
   * - sample 8 (8)
     - no result
     - no result
     - no result
     - no result
     - no result
     - no result

The six samples with a result meet the temperature row, against two misses
in eight with the earlier sensor. Samples 7 and 8 stopped in the model's
block runs, which the cal bench makes for its model_agreement figure: the
ramp run at -20 C of sample 7 did not cross within its window, and the
loop-delay run of sample 8 saw no phase change after its crossing. Those
runs time one side's ramp without chopping, so the comparator's offset
under mismatch moves their crossings out of the window that the nominal
ramp sets. The model's figures are also not comparable under mismatch,
because each block deck is a different circuit, so the seed does not give
it the oscillator run's draws (model_error_pct reads 0.44% to 6.9% on
samples 1 to 6). The case is listed in ``signoff/pending``.

Model sweeps at the two pairings
--------------------------------

``make sweep-crossings`` runs the sweep bench (the model with the
controller, tester procedure on the model, 5 K steps) at ss devices with
low R and C and at ff devices with high R and C.

.. list-table::
   :header-rows: 1

   * - Pairing
     - trim, count27
     - drift over temperature, % (row 1.0)
     - over supply, %
     - with ibias at ±5%, % (row 1.0)
   * - ss, low R and C
     - 161, 313
     - 0.438
     - 0.368
     - 1.384 (missed)
   * - ff, high R and C
     - 31, 234
     - 0.786
     - 0.122
     - 1.829 (missed)

The ff pairing now runs to the end: its ring runs faster with the new
stack, so the sensing window holds enough edges at 85 C with ibias 5% low.

Bank linearity
--------------

``make linearity`` toggles each bank bit alone in one ramp run of the
extracted core (code 32, trim 80) and builds every trim and fine code from
the bits' steps, on the working tree of commit 291ca1e (the banks have not
changed since). DNL and INL are in
steps of the bank's mean step. The phases swap at 1.8 times the half
period so that the top coarse bit's longer ramp still crosses, which moves
every config's start alike.

.. list-table::
   :header-rows: 1

   * - Corner
     - fine step, % of the period
     - fine DNL, worst (code)
     - fine INL, worst (code)
     - coarse step, %
     - coarse DNL, worst (code)
     - coarse INL, worst (code)
   * - tt
     - 0.248
     - 0.36 (32)
     - -0.23 (26)
     - 0.496
     - 0.32 (128)
     - -0.36 (108)
   * - ss_cold
     - 0.259
     - 0.28 (32)
     - -0.17 (26)
     - 0.518
     - 0.22 (128)
     - 0.26 (147)
   * - ff_hot
     - 0.235
     - 0.49 (32)
     - -0.31 (26)
     - 0.471
     - 0.42 (128)
     - 0.48 (147)

Every step is positive, so both banks are monotonic at the three corners.
The fine carry at 32 reads 0.49 LSB at ff_hot here against 0.11 in
rc_core's own bench, which measures the step against its neighbours rather
than against the bank's mean.

Sensor kick
-----------

The kick deck (``benches/kick.sp``) was run by ``signoff sim
signoff/surtick.toml kick --corner CORNER`` on the working tree with
rc_core, bias_mirror and comparator extracted from their layout and the
other blocks as schematics. Its noise floor comes from a copy of the same
generated deck with ring_en held at 0, run by ngspice and judged by
``python3 -m surtick.kick kick.txt --vdd V --quiet-from 1.2e-6``. Before
the fix the deck ran to 3.05 us, and it now ends at 2.75 us, three ss_cold
periods after ring_en falls. The periods judged are the same in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - noise floor before the fix, %
     - 0.0043
     - 0.0062
     - 0.0014
   * - kick before the fix, %
     - 0.953
     - 0.333
     - 1.050
   * - noise floor after the fix, %
     - 0.0018
     - 0.0058
     - 0.0022
   * - kick after the fix, % (row 0.1)
     - 0.030
     - 0.025
     - 0.020
   * - CPU time of the kick deck, s
     - 108
     - 87
     - 96

The CPU times were taken by ``/usr/bin/time`` on the generated deck, one
thread, with the machine carrying about ten processes. The steady period
is the mean of the four periods before ring_en rises, 125.13, 162.75 and
95.01 ns after the fix. After the fix the largest deviation at ss_cold
and ff_hot is the shift of about 0.02% that the period keeps while the
ring runs, and at tt it is the period in which ring_en rises.

The loop bench (``signoff sim signoff/surtick.toml loop --corner ff_hot``,
the loop deck as it stood in the working tree) was run on the fixed block
and, in a copy of the generated deck, on the block before the fix. Before
the fix the period in which ring_en rose was 127.93 ns against 129.36 ns,
and after it 129.15 ns against 129.16 ns. sense_off_ua reads 0.104 after
the fix against 0.096. The count (231 against 220) and code (22 against
17) show the faster ring, and the loop's done figure reads 0 until the
stored count and the constants are fitted again.
