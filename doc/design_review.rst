Design review
=============

The plan was reviewed before design work by readers who had no part in it
and were given only the requirements and the plan. They worked concrete
cases through it by hand and against the kit's model files. A second reading
of the plan added cases S1 to S4. Each finding below was held against the
plan and the design was changed where the case held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - One slope cannot correct every corner. After trim the fine step is
       0.354% of C at ss_cold and 0.170% at ff_hot, so the best single slope
       leaves about 0.7% of a 2% raw drift.
     - serious
     - The controller scales the correction by (N0 + trim)/(N0 + T0). The
       fixed part is built from the bank's unit cell.
     - ``temperature_drift`` at every corner (cal bench), which also prints
       ``cal.best_slope`` and ``cal.raw_drift_pct`` per corner.
   * - R2
     - A raw drift of 1.5% cannot be met. res_high_po's body drifts
       +514 ppm/K and its heads are at most 58% of a short segment, and
       res_generic_po only adds drift.
     - serious
     - Raw drift budgeted at 2.2%. R is built from short res_high_po
       segments 0.69 um wide with res_generic_po for the exact value.
     - ``cal.raw_cold_pct``, ``cal.raw_hot_pct`` and ``cal.raw_drift_pct``
       at every corner.
   * - R3
     - The comparator tail has no headroom at ss, -20 C, 1.62 V with a
       pfet_01v8 input pair.
     - serious
     - pfet_01v8_lvt input pair on a single-device tail.
     - ``startup_time`` and ``function_corners`` at ss_cold.
   * - R4
     - An nfet_01v8 follower with its body at vss cannot reach 0.7 V at
       1.62 V, so vreg follows vdds.
     - serious
     - Low-threshold follower without body effect, its gate at least
       0.35 V below vdds.
     - ``regulator_supply`` (regulator bench, vreg at 1.62 and 1.98 V) at
       every corner, and ``supply_drift``.
   * - R5
     - The clock can stop on re-enable. A side left near Vref when en fell
       late in phase 1 wakes the comparator tripped.
     - serious
     - Both sides are held at vss while en is low and released after the
       bias starts. The latch acts on the comparator level qualified by the
       phase.
     - Re-enable case of the startup bench (``startup.re_enable_us``),
       part of ``startup_time``.
   * - R6
     - Turning the ring off leaves a path from vdds to vss through a slowly
       discharging follower gate.
     - moderate
     - ring_en low grounds the follower's gate before vreg is pulled down.
     - ``sense_off_current`` at ff_hot.
   * - R7
     - A short en_cal pulse never shows done.
     - moderate
     - done is held until the next calibration or en low, and en_cal edges
       are ignored while calibrating.
     - Logic bench cases (not built yet, listed as pending).
   * - R8
     - An 8 us loop run ends before done at ss_cold.
     - moderate
     - Loop runs last 10 us.
     - ``function_corners`` and ``calibration_time`` at ss_cold.
   * - R9
     - The resistor's curvature nearly fills its budget line.
     - moderate
     - 0.25% allowed for curvature.
     - ``temperature_drift``; the model's fine sweep is not built yet.
   * - R10
     - The MIM device count exceeds 300.
     - moderate
     - No fixed cap on the count. Extraction is capacitance only and is timed
       at the first layout.
     - The first layout run (not built yet, listed as pending).
   * - S1
     - The sensor's 2 uA stack current stays on after calibration if it is
       gated only by en, and a row that reads vdds alone cannot see it.
     - serious
     - istack is gated by ring_en inside bias_mirror, and its source devices
       sit on vdds, so the row's vdds current includes it.
     - ``sense_off_current`` at ff_hot.
   * - S2
     - The stored-count search needs slope 256, but the slope pins may be
       tied off in the SoC. At the design slope the old search runs away or
       stores up to 0.17% of error.
     - serious
     - The search runs at the design slope. It steps by the slope's sign,
       finds both edges of the band that reads code 32 and stores their
       midpoint. The cal bench uses the same procedure.
     - ``tests/test_tester.py`` (both signs, slopes of 0.02 to 1, trim
       factors 0.7 to 1.45); ``cal.count27_band`` at every corner.
   * - S3
     - A bias current that changes with temperature (PTAT) moves vreg and so
       the ring count by about three codes, which no budget line holds.
     - serious
     - The case held. A PTAT ibias gave 1.24% at tt and 1.20% at ss_cold
       after calibration (cal bench, schematic). ibias is therefore specified
       to stay within 5% of its 27 C value from -20 to 85 C, and the cal
       bench calibrates at both ends of that range in both directions. Its
       line in the error budget waits for the budget script.
     - ``temperature_drift_bias`` (cal bench) at every corner.
   * - S4
     - It is undefined whether en_cal already high when en rises starts a
       calibration.
     - moderate
     - It does. The en_cal edge detector resets to 0 while en is low, so a
       high en_cal is seen as an edge after en rises.
     - The logic bench case (not built yet, listed as pending).
