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
       to stay within 5% of its 27 C value from -20 to 85 C. The sweep bench
       calibrates the model at both ends of that range in both directions
       with the ring run at each ibias (``temperature_drift_bias``, unmet),
       and the error budget holds the ibias line. The datasheet asks the
       SoC for ±1% and gives the model's figures at ±5%.
     - ``temperature_drift_bias`` (cal bench) at every corner.
   * - S4
     - It is undefined whether en_cal already high when en rises starts a
       calibration.
     - moderate
     - It does. The en_cal edge detector resets to 0 while en is low, so a
       high en_cal is seen as an edge after en rises.
     - The logic bench case (not built yet, listed as pending).

Review of the first circuit
---------------------------

The first working circuit was read again as a designer would at a design
review, and a clean clone was run through ``.ci/run``. The findings V1 to V8
and their fixes follow. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - rc_core's resistor was about 54% contact heads, whose temperature
       coefficient the kit's two model sets disagree on. Under the original
       head coefficients the landed design calibrated to 3.10% at tt
       against 0.44% under the combined models.
     - serious
     - R is three res_high_po segments (w 0.69, l 19.5) and one
       res_generic_po segment (w 1, l 6), with heads at 4% of R. Its raw
       drift moves by at most 0.2% between the two model sets. The larger
       raw drift (+2.4% / -3.4%) is not fully closed by the landed sensor,
       see W1 and W2 below.
     - ``temperature_drift`` and ``temperature_drift_bias`` at every corner,
       and ``make head-model`` (cal procedure at tt and ss_cold under the
       original head coefficients).
   * - V2
     - The bank carries depend on routing on each bit's switched plate,
       which layout does not scale with the bit.
     - serious
     - Each bit switches the MIM's top plate, and its bottom plate stays on
       the side node. Bits are split into runs of 8, 4, 2 or 1 units, one
       run to a column, each with its own switch at the column's foot.
     - rc_core's ``coarse_step`` (63 to 64 and 127 to 128) and own row
       ``fine_carry`` (31 to 32) on the extracted bank at every corner.
   * - V3
     - ``loop.done`` read 1 with a dead ring.
     - moderate
     - ``loop.done`` also requires ring edges in the count window and a
       count of at least half the stored count. The loop bench prints the
       count that the controller saw and the code.
     - ``function_corners`` at every corner; ``tests/test_loop.py`` for the
       window count.
   * - V4
     - The cal bench judged each calibrated point at one count, while the
       window's phase gives the controller that count or one more.
     - moderate
     - Each point is run at the codes of both counts and the worse is
       taken.
     - ``temperature_drift``, ``supply_drift`` and ``temperature_drift_bias``.
   * - V5
     - Oscillator runs had a fixed length, so a slow trim probe could end
       before its measurement.
     - moderate
     - Each run lasts 1.5 periods longer than its measurement needs, at
       the period that the caller expects or at 1.5 times the longest that
       its trim can give.
     - trim and cal benches at ss_cold.
   * - V6
     - The count moved 248 / 251 / 254 from 1.62 to 1.98 V at tt, because
       the istack copy had no cascode.
     - margin
     - The istack copy is cascoded (``xcs``, its gate on pstack since W3).
       The count stays within one of its 1.8 V value at 1.62 and 1.98 V,
       27 C, at every corner (cal bench, extracted core, slope 89).
     - ``supply_drift`` and its stretch row.
   * - V7
     - A recalibration sets the code back to 32 for 47 periods, a step of
       up to 2% at the ends of the range.
     - lesser
     - Not changed in the controller. The datasheet states the step under
       Integration, with the codes that the model gives at -20 and 85 C.
     - The datasheet, and the logic bench's restart cases.
   * - V8
     - rc_core's comments ran to paragraphs, and command benches opened
       with docstrings that listed their steps.
     - lesser
     - Comments shortened to labels and the few hazards.
     - Reading.

Review of the changed resistor and bank
---------------------------------------

The heads-light resistor, the top-plate bank switching and the cascoded
istack copy change the architecture, so they were reviewed in the same way
by a reader who had no part in them. The reader worked from the
specification, the plan, the built netlists and the cal bench's logs of the
whole sign-off run on the extracted core at slope 89, N0 137 and T0 76, and
checked three numbers by short operating-point runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The raw drift is the same at every corner (+2.41% to +2.43% at
       -20 C, -3.40% to -3.41% at 85 C), but the ring count's change from
       27 C is +35 / -35 at tt, +25 / -32 at ss_cold and +37 / -27 at
       ff_hot. No straight line in the count meets 1.0% at ff_hot. Its
       floor before rounding is 1.04% at its own best slope, and one slope
       shared by the corners leaves at least 1.03%.
     - serious
     - Fixed at the fifth attempt (design notes, sensor attempt 5). The
       stack diode is longer (l 1.75), which lifts vreg by about 0.1 V, and
       every ring pulldown is regular-threshold, so the count at ff_hot keeps
       falling above 60 C. The design slope moved from 87 to 77.
     - ``temperature_drift`` at every corner.
   * - W2
     - The count follows istack with an exponent of 0.74 to 1.09, so ibias
       at ±5% moves it by 10 to 14 counts, 3.5 to 6 codes. Nothing in the
       stack cancels this. bias_drift reads 1.69% (tt) to 1.84% (ff_hot).
     - serious
     - Not fixed. A stack whose ln(I) terms cancel was tried (design notes,
       sensor attempts 2 and 3) and lost the temperature row. Listed in
       ``signoff/pending`` with its best figure.
     - ``temperature_drift_bias`` at every corner.
   * - W3
     - On the extracted bias_mirror at ss, -20 C, 1.62 V the istack
       cascode has 91 mV across it against a saturation voltage of 192 mV,
       and istack falls 0.66% from 1.8 to 1.62 V. The regulator bench
       shows the count moving 3.3 from 1.62 to 1.98 V there. No row fails,
       because the supply row runs at 27 C.
     - margin
     - Fixed. The cascode's gate moved to pstack, a quarter of the rcasc
       drop above pcasc. On the extracted mirror at ss, -20 C, 1.62 V the
       cascode now has 171 mV across it and the istack unit 321 mV, and the
       regulator bench's count moves 2.5 (was 3.3) from 1.62 to 1.98 V.
     - The regulator bench's ``count_delta`` at ss_cold.
   * - W4
     - N0 = 137 did not fit the extracted core. The fine step's share of
       the period was 7.2% above the trim factor's prediction at ss_cold and
       5.8% below it at ff_hot, and T0 = 76 missed the tt trim of 80.
     - margin
     - N0 = 94 and T0 = 80, fitted to the fine steps of the three corners
       within 0.2%.
     - ``temperature_drift`` at every corner (``cal.fine_step_pct`` and
       ``cal.best_slope`` are printed).

The reader found no fault in the off-state leakage of the bank switches
(about 0.5 nA for the off bank at ff, 85 C, or 0.005% of the branch
current), in the coarse range (34 and 101 spare steps at ss_cold and
ff_hot) or in the widths of the code arithmetic.

Review of the modes and of the drawn core
-----------------------------------------

The plan for the modes that follow the specification's rows (two slopes,
tracking, a second output frequency) and the whole macro was read by one
reader who had no part in it (M1 to M5), working by hand calculation
against the landed controller, netlists and whole-loop bench. The landed
design with rc_core, bias_mirror and comparator drawn was then read as a
whole (D1 to D4): netlists, layout scripts, benches, controller,
configurations and the open items, with a clean-clone sign-off run, the
whole-loop waveforms, the tester procedure and calibration on six
fixed-seed mismatch samples at ss_cold and at ff_hot, one loop run and one
synthesis of the controller.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - A first-order conversion of the tracking count leaves the code one
       LSB low. At tt, -20 C and code 48 the true count is 328 and its
       code-32 value 315, but count - round(count·ρ·16/174) gives 313,
       because the loop delay does not scale with C.
     - serious
     - The count is converted by the exact ratio
       (N0 + trim)/(N0 + trim + ρ'·(code - 32)) with ρ' = ρ(1 - 2τ/P)
       fitted to the fine-step runs, divided sequentially.
     - ``tracking_code`` (sweep bench, every corner) and the logic bench's
       conversion cases.
   * - M2
     - A two-slope row at 0.5% would bind and cannot be shown met. With one
       pin pair for every part, ss_cold at -20 C sums to about 0.50% of
       gain spread, half a fine step and one count.
     - serious
     - The two-slope rows are printed and gate nothing. The locked rows
       keep the single slope.
     - ``temperature_drift_two_slope`` (cal bench) and
       ``model_sweep_two_slope`` (sweep bench), every corner.
   * - M3
     - The obvious cures for the sensor kick break the off-current row. A
       stack copy steered into a dummy load keeps about 2 uA on vdds after
       done, and a gate parked at a rail and reconnected shares about 30 mV
       onto pbias.
     - serious
     - The fix keeps ``sense_off_current`` and is judged at every corner
       (design notes, sensor kick).
     - ``sensor_kick`` and ``sense_off_current``.
   * - M4
     - An en_cal edge during a tracking recalibration is lost while done
       stays high, so firmware waiting for done goes on with the old code.
     - serious
     - en_cal always aborts a tracking recalibration and starts a full one
       from code 32 with done low, and no edge near a tracking start is
       lost.
     - Logic bench cases with en_cal in every state and around a tracking
       start.
   * - M5
     - A 0.1% kick limit lies below the whole-loop deck's resolution at
       reltol 1e-3, and the modes had no CPU line.
     - serious
     - The kick is judged in a deck of its own at reltol 1e-4 after its
       noise floor on a steady clock was measured, and .ci/run prints the
       CPU time.
     - ``sensor_kick`` at every corner, and the CPU lines of .ci/run.
   * - D1
     - The ring counter samples the decodes state == Count and
       state == Settle with ring_clk. A decode glitch from Read (011) to
       Latch (100) caught by a ring edge clears the count and latches
       code 0 with done high.
     - serious
     - Window and clear are flops of their own in the clk domain, and only
       flop outputs are synchronized into the ring domain.
     - ``clock_crossings`` (flow bench, counted on the synthesized netlist)
       and the logic bench's gate-level run with random ring phases.
   * - D2
     - One slope does not hold the temperature row over mismatch at ff_hot.
       One of six samples reads 1.076% (its count27 is 272 against 255),
       and the nominal part reads 1.060% under the kit's other head model.
     - serious
     - The two-slope setting, its pins chosen over the corners and the
       mismatch samples. The mismatch and head-model runs at every corner
       follow once every block is drawn.
     - ``temperature_drift_two_slope`` at every corner, and the mismatch
       runs recorded in doc/design_runs.rst.
   * - D3
     - The loop bench fed the typical trim and count27 at every corner, so
       ss_cold latched code 63 and ff_hot code 0 and function_corners still
       read 1.
     - moderate
     - Each corner's loop run has that corner's own trim and stored count,
       and function_corners also requires a code off the clamps within one
       of the cal bench's code and the frequency within 1% of the corner's
       27 C value.
     - ``function_corners`` at every corner.
   * - D4
     - The trim's half step is quoted at the mean step (0.26%), while one
       coarse step is 0.72% at ss_cold's trim of 34.
     - moderate
     - The datasheet and the measured budget give the step at each
       corner's own trim. The bank's linearity there is not shown yet.
     - Trim bench; the linearity part is open in ``signoff/pending``.
   * - D5
     - Datasheet and README gave the earlier mirror's figures, the
       two-slope figures as the whole range's, and no controller current
       or power-up rule for en.
     - moderate
     - Restated from the clean-clone run.
     - Reading.
