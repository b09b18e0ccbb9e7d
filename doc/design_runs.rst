Design runs
===========

These runs are made by make targets outside the sign-off, on the extracted
rc_core, bias_mirror and comparator with the other blocks as schematics, at
the design slope of 87, N0 = 94 and T0 = 80. Their logs land under
``build/``, and failures are recorded as they came. The head-model,
crossing, pairing and mismatch runs below were made once from the working
tree of the commit that set those values (3868676), with the mirror's 2 uA
reference and its start-up boost, and have not been rerun on the 10 uA
reference; the sign-off figures of both designs differ by up to 0.37% in
the temperature row (ss_cold, 0.581% against 0.946%). The model's sweeps at
the pairings and the banks' linearity record at the end were made on the
current design.

Original head model
-------------------

``make head-model`` runs the cal procedure at tt and ss_cold with
res_high_po's contact head given the original model's tc1 = -4.3e-4 and
tc2 = +12e-6 (tnom 30), through a generated copy of the kit's combined
resistor models. The combined-model figures beside them come from the
clean-clone sign-off run recorded in the README.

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
   * - raw drift at -20 / 85 C, %
     - +2.23 / -3.46
     - +2.43 / -3.41
     - +2.23 / -3.45
     - +2.43 / -3.41
   * - best slope, LSB
     - 82.25
     - 84.50
     - 101.00
     - 103.50
   * - drift over temperature after calibration, %
     - 0.897
     - 0.697
     - 0.624
     - 0.581
   * - drift over supply after calibration, %
     - 0.275
     - 0.274
     - 0.170
     - 0.168
   * - drift with ibias at ±5%, %
     - 1.644
     - 1.448
     - 1.451
     - 1.410

With the heads at 4% of R the raw drift moves by about 0.2% at -20 C and
0.05% at 85 C between the two model sets, against 2.5% for the landed
head-heavy resistor.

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
     - 4.56
     - 0.483 / 0.352
     - 0.114
     - 0.205
     - 0.91
     - 9.03; 51.6
   * - ff, -20 C, 1.98 V
     - 0.039
     - 4.14
     - 0.486 / 0.354
     - 0.114
     - 0.203
     - 0.51
     - 9.57; 53.0
   * - ss, 85 C, 1.62 V
     - 0.025
     - 5.17
     - 0.543 / 0.392
     - 0.037
     - 0.335
     - 3.66
     - 4.91; 45.1
   * - ss devices, low R and C, -20 C
     - 0.044
     - 4.44
     - 0.470 / 0.346
     - 0.086
     - 0.219
     - 1.29
     - 9.70; 50.6
   * - ss devices, low R and C, 85 C
     - 0.051
     - 5.04
     - 0.469 / 0.345
     - 0.084
     - 0.216
     - 1.07
     - 9.16; 51.5
   * - ff devices, high R and C, -20 C
     - 0.021
     - 4.40
     - 0.558 / 0.399
     - 0.062
     - 0.318
     - 0.76
     - 5.10; 46.4
   * - ff devices, high R and C, 85 C
     - 0.021
     - 4.95
     - 0.556 / 0.398
     - 0.060
     - 0.324
     - 0.73
     - 4.82; 49.0

Every block works at every point and meets its figure. The first run of the
ff, high R and C point at 85 C failed: the osc bench's 2.1 us run held only
three periods of the 4.8 MHz untrimmed clock after settling. The bench now
runs 2.4 us. No corner is missing from the lock for these cases, because
each row held.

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
     - 279; 310 / 241
     - 196; 227 / 173
   * - raw drift at -20 / 85 C, %
     - +2.34 / -3.33
     - +2.41 / -3.43
   * - best slope, LSB
     - 84.25
     - 106.75
   * - drift over temperature after calibration, % (row 1.0)
     - 0.451
     - 1.619 (missed)
   * - drift over supply after calibration, % (row 0.75)
     - 0.170
     - 0.037
   * - drift with ibias at ±5%, % (row 1.0)
     - 1.080 (missed)
     - 2.136 (missed)

The ff devices with high R and C miss the temperature row. At trim 32 the
fine step is 0.362% of the period, and the sensor's gain at ff with its
curvature (see the design review, W1) needs a slope of 106.75 against the
design's 87. This is the same sensor fault as at ff_hot, made larger by the
low trim, and it stays listed with the temperature row in
``signoff/pending``.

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
     - ibias ±5%, % (row 1.0)
   * - nominal
     - 80
     - 243
     - +2.43 / -3.41
     - 84.50
     - 0.697
     - 0.274
     - 1.448 (missed)
   * - sample 1 (1)
     - 80
     - 251
     - +2.46 / -3.43
     - 77.25
     - 1.176 (missed)
     - 0.280
     - 1.934 (missed)
   * - sample 2 (2)
     - 81
     - 225
     - +2.45 / -3.43
     - 87.25
     - 0.912
     - 0.272
     - 1.669 (missed)
   * - sample 3 (3)
     - 79
     - 226
     - +2.34 / -3.32
     - 85.75
     - 0.780
     - 0.282
     - 1.512 (missed)
   * - sample 4 (4)
     - 81
     - 274
     - +2.42 / -3.39
     - 78.25
     - 0.945
     - 0.272
     - 1.702 (missed)
   * - sample 5 (5)
     - 79
     - 194
     - +2.39 / -3.36
     - 102.75
     - 1.312 (missed)
     - 0.221
     - 1.839 (missed)
   * - sample 6 (6)
     - 81
     - 227
     - +2.44 / -3.44
     - 86.25
     - 0.669
     - 0.060
     - 1.428 (missed)
   * - sample 7 (7)
     - 79
     - 240
     - +2.40 / -3.37
     - 82.50
     - 0.981
     - 0.103
     - 1.732 (missed)
   * - sample 8 (8)
     - 80
     - 217
     - +2.40 / -3.38
     - 91.25
     - 0.829
     - 0.267
     - 1.343 (missed)

The ring's mismatch moves the stored count from 194 to 274, and with it the
sensor's gain, so the best slope runs from 77 to 103. Samples whose best
slope lies far from 87 miss the temperature row. The specification bounds
the temperature drift at the corners, not over mismatch, but a part with
such a ring would miss it, and this is recorded with the temperature row in
``signoff/pending``.

Model sweeps at the two pairings
--------------------------------

``make sweep-crossings`` runs the sweep bench (the model with the
controller, tester procedure on the model, 5 K steps) at ss devices with
low R and C and at ff devices with high R and C, on the working tree of
commit 291ca1e.

.. list-table::
   :header-rows: 1

   * - Pairing
     - trim, count27
     - drift over temperature, %
     - over supply, %
     - with ibias at ±5%, %
   * - ss, low R and C
     - 161, 271
     - 0.331
     - 0.368
     - 1.341
   * - ff, high R and C
     - no result
     - no result
     - no result
     - no result

The ff pairing stopped at its first failure: the sensing run at 85 C with
ibias 5% low made 19 rising ring edges in its 0.5 us window against the 20
that the bench needs, because the ring runs near 38 MHz there. The bench's
window, not the circuit, failed; the case is listed in ``signoff/pending``.

Bank linearity
--------------

``make linearity`` toggles each bank bit alone in one ramp run of the
extracted core (code 32, trim 80) and builds every trim and fine code from
the bits' steps, on the working tree of commit 291ca1e. DNL and INL are in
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
