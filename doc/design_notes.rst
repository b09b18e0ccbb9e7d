Design notes
============

Each note records a design failure met on the way, its cause and its fix.
Runs are ngspice simulations with the kit's combined models, on the
schematic unless a note says that the core was extracted.

bias_mirror
-----------

Slow start of the mirror
   pbias carries twelve mirror units (about 300 fF) against a 2 uA
   reference, so it settled in more than 250 ns after en rose. A capacitive
   kick from the enable line landed wrong at one corner or another. A timed
   boost replica (four extra reference units with their own cascodes and a
   four-unit sink) joined the reference for about 70 ns after en, and ia
   settled within 1% in about 150 ns at every corner. These units later
   became part of the reference (see Slow cascode bias).

Slow cascode bias
   With a 2 uA reference, rcasc (about 230 kohm) and the 15 cascode gates
   on pcasc (about 0.7 pF) settled with a time constant near 160 ns, so
   the period was still 0.06% long 0.5 us after en and took 1.2 us to come
   within 0.01% (extracted core, osc deck at tt). Every oscillator run in
   the benches paid that settling. The reference now runs at 10 uA in five
   units (the former boost units join it for good) with rcasc cut to a
   fifth, and the period settles within 0.003% by its third cycle at tt,
   ss_cold and ff_hot. The boost and its delay line are gone. The running
   current rises from 48.7 to 56.1 uA at tt.

Sink gate behind a pass gate
   The NMOS sink was first switched at its gate through a pass gate, which
   barely conducts at 0.8 V at ss_cold, so the gate crept up over 300 ns.
   The sink is now switched at its drain.

Boost units through one cascode
   The first boost units shared the reference's cascode, which at 10 uA
   pushed them into triode and left the boost 60% high. Each boost unit
   got its own cascode, which it keeps as a reference unit.

Gate wiring on pbias and pcasc
   The drawn mirror adds about 60 fF of wiring to pbias and pcasc, which
   stretched ia's settling by about 75 ns. The boost timing was kept,
   because the first full period still ends within 0.35 us of en at every
   corner on the extracted core (startup bench, whole sign-off run at
   slope 89), against the 2 us row.

Comparator units sized for the old mirror unit
   Widening the mirror unit to w=4 l=2 cut the comparator's currents to a
   quarter, because its tail and second-stage devices were copies of the
   old unit. Both blocks now share one unit and must change together.

Reference sink near triode
   A w=4 l=0.5 cascode on the reference sink left the sink 0.19 V, so its
   current followed vdd by 0.45%. A w=8 l=1 cascode, repeated on each input
   diode unit, fixed it and brought ia to 10.03 uA at tt.

Cascode drop too large
   With rcasc at l=300 pcasc sat at 0.23 V at ss_cold, the sink left
   saturation and ia moved 0.9 to 4.2% over supply. l=240 gives 0.45 to
   0.5 V across each unit with the sink saturated.

Stack current switched at the source
   The ring_en and en switches of istack sat at the source of a device in
   weak inversion, and their few millivolts cost 7.5% of istack at
   ss_cold. They now sit at the drain.

comparator
----------

Triode input device on a mirror load
   With a plain mirror load the inn-side input device entered triode when
   its drain was pulled toward the common source, which made the falling
   delay 5.5 ns. Weak diode clamps on both drain nodes reduced this only in
   part.

Symmetric mirror comparator rejected
   A symmetric current-mirror first stage had too little headroom at 0.3 V
   common mode (input devices in triode) and too little gain, giving 19 mV
   of offset and a delay sum of about 10 ns.

Delay over 4 ns
   The first comparator took 4.0 to 6.8 ns. The tail was raised to 14 uA,
   two inverters now follow the second stage, and a resistor between the
   load drains replaced the diode clamps. Every delay is now 2.3 to 3.8 ns.

Triode input pair at ff_hot
   The low-threshold load's 0.6 V drain level left an l=0.5 input pair
   nearly in triode at ff_hot, which gave -17 mV of offset and a 6.7 ns
   falling delay. The pair is now l=0.75.

Offset at hot corners
   The second-stage NMOS drain sat near vdd/2 while the load's drain sat
   near 0.6 V, so drain-induced barrier lowering gave an offset at hot
   corners. A cascode with its gate on the tail node holds the drain near
   the load's level.

Input pair in the block's one n-well
   The drawn comparator keeps its input pair in the n-well of the tail and
   load devices, so the pair's body is on vdd instead of its source, with an
   off dummy at each end of the row. The body effect raises the pair's
   threshold. The extracted comparator still switches within 4.79 ns (its
   own bench, worst of three corners) against the 6.25 ns row. The 120 um
   load resistor is folded into four segments, each shortened to 29.27 um
   to pay for the extra heads.

rc_core and phase_latch
-----------------------

Double toggle at each swap
   The first loop ran at 15 MHz. The dummies on na and nb switched one
   inverter after the resistor switch, kicked the small nodes by about
   0.2 V and made the comparator glitch back. The dummies are now gated by
   the other phase, and the latch's set and reset inputs are blanked for
   3.6 to 6.7 ns after each swap.

Switch charge moved the period with supply
   The core alone moved 0.34% from 1.62 to 1.98 V with ideal current
   sources. About 75% of the resistor switch's channel charge stays on na
   or nb, so a half-width dummy compensated too little. A dummy of 0.7 of
   the switch width brings the movement to 0.02%.

Resistor switch drop
   With a 20 um switch the drop reached 0.21 to 0.24% of Vref at ss and
   1.62 V between 27 and 85 C. The switch is now 26 um wide, at most 0.18%.

Fine step with a 1.41 um unit
   The off-state bank switch junction takes about 4% of each step, so a
   1.41 um unit gave 0.243%. The unit is now 1.43 um (0.248% at tt).

Three-unit coarse step
   A coarse step of three units exceeded 0.75% of C at ss. The coarse step
   is two units (0.69% at ss_cold).

sense_regulator and sense_ring
------------------------------

Native follower never turns off
   nfet_03v3_nvt has a threshold at or below 0 V, so with its gate grounded
   and vreg clamped it still carried 5 to 14 uA. A PMOS header on vdds,
   opened by ring_en, now cuts the path. The kit's native device also sits
   in the substrate, so a copy of the lower follower device in the stack
   cancels its Vgs and body effect.

Supply rejection of one follower
   A single native follower at its longest model length (0.9 um) moved vreg
   13 mV from 1.62 to 1.98 V. A self-cascoded pair (W=16 over W=4) moves
   it about 1 mV with an ideal 2 uA stack current, and 3 to 4 mV with the
   real bias mirror.

Off current at ff_hot
   The sensing path drew 0.147 uA at ff, 85 C, 1.98 V with ring_en low,
   mostly leakage of L=0.15 PMOS devices. Every PMOS on vdds is now at
   least L=0.25 and the header L=0.5, for 13 nA.

Level shifter stuck
   An lvt W=1 pull-down against a 0.42/0.5 PMOS never flipped the shifter
   from a 0.7 V input. The pull-downs are now W=3 against 0.42/1 pull-ups.

Clamp order on ring_en low
   With L=1 delay inverters the gate clamp and the vreg clamp switched
   within 1 ns of each other. L=4 inverters now delay the vreg clamp by 6
   to 10 ns after the gate is grounded.

Wire loads slowed the ring
   Estimated wire loads of 1 fF on each ring node cut the frequency 14%,
   because a ring node holds only about 7 fF. The ring devices went from
   L=0.78 to L=0.6.

Weak temperature slope at ss
   The ring gave only 26.6 counts from 27 to 85 C at ss, because the
   low-threshold NMOS is strongly on there. A regular-threshold pull-down in
   stage 3 raises it to 39 counts.

Measure named like a node
   In a .control block, ``meas tran vreg avg v(vreg)`` creates a vector
   named vreg, and every later v(vreg) reads that vector, so later figures
   came back as 0. Measurements are named apart from nodes.

Simulation accuracy of the oscillator
   The frequency of one oscillator run moved by 0.5% between a 0.1 ns and a
   0.5 ns print step at the default reltol of 1e-3. With gear integration
   and reltol=1e-4 the runs at 0.1, 0.25 and 0.5 ns agree within 0.01%, so
   every simulation uses those options, 0.5 ns steps with the ring off and
   0.2 ns with it on.

Calibration
-----------

Bias current that follows temperature
   istack is a copy of ibias, and the stack voltage sets vreg and so the
   ring count. A bias current proportional to absolute temperature (8.4 uA
   at -20 C, 11.9 uA at 85 C) moved the count enough to leave 1.24% of
   drift at tt and 1.20% at ss_cold after calibration, against 0.44% and
   0.38% with a constant current (cal bench, schematic). ibias is now
   specified to stay within 5% of its 27 C value over temperature, and the
   cal bench calibrates at both ends of that range.

Slope from the first cal runs
   The first cal runs used a guessed slope of 44 LSB and left 0.72% of
   drift at ss_cold, where the trim makes the fine step largest. The best
   slopes printed by the cal bench were 52.25 (tt), 62.5 (ss_cold) and 50
   (ff_hot), and the minimax over the three corners is 52 LSB (0.203 codes
   per count), which gives 0.44% at tt and 0.38% at ss_cold.

Loop run time
   The whole-loop run at a 0.2 ns step did not finish in 20 minutes, because
   the ring's edges hold every device of the loop to small steps. The loop
   now runs at a 0.5 ns step, which moves the ring frequency by a few
   tenths of a percent (about one count), and en_cal rises at 0.6 us so that
   the slowest corner shows 8 periods after done within 10.5 us. Its
   analysis still took 16 to 17 minutes a corner in the clean-clone run,
   with runs sharing cores, against the 4 CPU-minutes that the plan allows.
   At ngspice's default reltol (see CI over its CPU budget) it takes 4.3 to
   7.3 CPU-minutes a corner, still above the plan's figure, which the whole
   run's budget now stands in for.

CI over its CPU budget with the faster ring
   With the sensor of attempt 5 the ring runs near 70 MHz in place of 60,
   and the planted ring fault, now credited, reruns the sweep bench at
   every corner. The clean-clone run of ``.ci/run`` on commit 3f55903 was
   green but took 133.6 CPU-minutes and 29.2 minutes of wall time, against
   120 and 30. The loop bench alone took 12.2 CPU-minutes at tt, most of it
   on the ring's edges at reltol 1e-4. At ngspice's default reltol of 1e-3
   it takes 5.7 minutes (4.3 at ff_hot, 7.3 at ss_cold), and its frequency,
   count and done flag agree with the 1e-4 run at every corner within 0.01%
   and two counts, so the loop deck now runs at 1e-3. The other benches
   keep 1e-4: an osc run at 1e-3 moved the frequency by 0.24%. The osc
   deck also stops at 0.9 us and measures two periods in place of three,
   which leaves its frequencies unchanged and cuts 12% of its time.

Heads-light resistor against the landed sensor (sensor attempt 1)
   With R rebuilt from three res_high_po segments (w 0.69, l 19.5) and one
   res_generic_po segment (heads at 4% of R) the raw drift grew to +2.42% /
   -3.49% at tt, and its curvature follows the body's tc2. The landed
   sensor with the cascoded istack copy, on the schematic at slope 89 (cal
   bench at each corner), calibrated to 0.68% at tt and 0.72% at ss_cold,
   with best slopes 88.5 and 108.25, but left 1.45% to 1.53% with ibias at
   ±5% against the own row's 1.0%.

Voltage-defined ring (sensor attempt 2)
   A single pfet_01v8 diode (w 10, l 1) fed from an inner PMOS mirror set
   vreg, and the ring ran at l 1, so that the stack's ln(I) term shrank.
   The ring's gain then followed the process, the ss count barely moved
   with temperature, and one slope left about 3.4% (sensor and oscillator
   runs with the controller's arithmetic, schematic). Dropped.

Threshold-difference stack (sensor attempt 3)
   Two variants were run as sensing-path runs at the three corners, with
   the raw frequencies of oscillator runs and the controller's arithmetic
   (schematic). A stack of a pfet_01v8_lvt (1/1) over an nfet_01v8_lvt
   (2/2), with a follower sink of five istack units and the ring at l 1,
   left 1.02% / 1.06% / 1.33% over temperature at its common slope and
   1.41% to 1.82% with ibias at ±5%. An NMOS-limited ring (regular-threshold
   ring NMOS, low-threshold replica in the stack) made the best slopes
   nearly equal (-78, -76, -76) and held 0.54% / 0.67% / 0.67%, but its
   count still followed ibias (1.78% to 1.97%) and the ring ran near
   88 MHz. Neither met both rows, so the landed sensor stays.

Ring stage mix (sensor attempt 4)
   On the extracted core the raw drift is the same at every corner, but the
   count's change from 27 C is +35 / -35 at tt, +25 / -32 at ss_cold and
   +37 / -27 at ff_hot, so a straight line leaves about 1.1% at ff_hot. The
   ring's stage mix was swept with sensing-path runs at the three corners
   and the raw frequencies of the extracted cal runs: all low-threshold
   NMOS brought ff_hot to 0.91% but ss_cold to 1.39%, two or three
   regular-threshold stages and longer NMOS left ff_hot at 1.14%, and
   regular-threshold PMOS or l = 1 stopped the ring at one corner. The
   landed mix (one regular-threshold stage) stays, and the temperature row
   is listed as unmet at ff_hot.


Count that flattened at ff_hot (sensor attempt 5)
   The ring's own frequency fell 16.7% from -20 to 27 C at ff_hot but only
   15.4% from 27 to 85 C, while at ss_cold it fell 12.4% and 17.4%. The
   oscillator needs the larger share of the correction above 27 C, so the
   count had the right bend at ss_cold and the wrong one at ff_hot, where
   the ring's low-threshold pulldowns ran with the most overdrive and
   followed mobility alone. Sensing-path runs at the three corners from
   -20 to 85 C, with the model's oscillator of the extracted core and the
   controller's arithmetic at 5 K steps (a design run outside the project,
   not committed), compared the ring's stack and stage mix. A longer stack
   diode (l 1.75 against 1) lifts vreg by about 0.1 V, so every count moves
   more with temperature, and regular-threshold pulldowns in all five
   stages keep the NMOS overdrive small at ff. Together they left 0.36% /
   0.53% / 0.60% at a common slope of 76 or 77, and at most 0.84% for any
   slope from 70 to 82, against 0.57% / 0.53% / 1.13% for the landed
   sensor at its slope of 87 (0.95% at its best common slope of 93). The
   stack diode alone at l 2 left 0.86% at best, and longer ring devices
   (l 0.7 and 0.75) cut the counts per kelvin and left 0.68% at best. The
   ring runs at 64 to 71 MHz at 27 C and about 81 MHz at -20 C, vreg moves
   2.8 mV over supply at ss_cold, and the count still follows ibias (12 to
   18 counts for 5%), so the ibias row is still missed. The design slope is now 77.
Head-model runs without sign-off's start-up file
   ``make head-model`` ran the cal bench outside signoff, so ngspice
   started without the start-up file that signoff writes for every run,
   whose compatibility mode (``ngbehavior=hsa``) moves the ring by up to
   0.7% at ff_hot. With the sensor of attempt 5 the ring at ss_cold, -20 C
   then stayed at its balance point, the DC operating point from which
   every sensing run starts, and the cal bench stopped with no ring edges.
   In sign-off's mode the same deck oscillates. The head-model script now
   hands signoff's start-up file to ngspice, and the head-model figures
   recorded before this fix were made in ngspice's default mode.

Extracted side capacitance moved the trim
   The bottom plates of 1,370 MIM units sit on the side nodes, and the
   extracted rc_core carries about 2.1 pF of wiring, so the typical trim
   fell from 120 to 80 and the fine step grew. T0 is now 80. N0 was first
   set to 137 from the period's slope in trim, which includes the loop
   delay, and the fine steps of the three corners then disagreed with the
   trim factor by 7.2% and -5.8%. Fitting N0 to the fine steps gives 94,
   within 0.2% at every corner.

Off-state leakage of the bank switches
   The extra hot drift at ff_hot was first blamed on the 0.21 um bank
   switches leaking at 85 C. Doubling their length and width (extracted
   rc_core, ff_hot, trim 154) changed the hot drift from -3.398% to
   -3.433%, so leakage is not the cause, and the switches stay.

Loop run at ss_cold
   With the extracted core and the typical trim of 80 the ss_cold clock
   runs near 5.9 MHz, and done rose at 9.46 us, too late for nine periods
   after it within 10.5 us. en_cal now rises at 0.3 us and the run lasts
   11 us.

Osc bench too short at a crossing
   At ff devices with high R and C, 85 C, the untrimmed clock runs near
   4.8 MHz, and the osc bench's 2.1 us run held only three periods after
   its 1.2 us of settling (crossing run). The run was lengthened to 2.4 us,
   and has since been cut to 1.5 us with 0.6 us of settling, once the
   cascode bias settled faster (see Slow cascode bias).

Model block runs under mismatch
   ``make mismatch`` gave no result for samples 7 and 8: the cal bench's
   model block runs time one side's ramp without chopping, so the
   comparator's offset under mismatch moved the crossing of sample 7's ramp
   at -20 C out of its window, and sample 8's loop-delay run saw no phase
   change after its crossing. Not fixed; listed in ``signoff/pending``. The
   six other samples meet the temperature row.

Regulator below the supply range at a crossing
   At ss, 85 C, the crossing bench spans 1.458 to 1.782 V and vreg moved
   5.75 mV with the longer stack diode's higher vreg, against 3.66 mV
   before; the cause at the low end was not run down further. Over
   the specified 1.62 to 1.98 V it moves 1.80 mV. Not changed; listed in
   ``signoff/pending``.

Controller
----------

en_cal edge just before done
   An en_cal edge sampled in the last two periods before done reached the
   sequencer through the two-flop synchronizer after it had returned to
   Idle, and started a second calibration, so done fell one or two periods
   after rising and the code went back to 32 (logic bench, edges after clk
   edges 45 and 46). The edge is now dropped when the sequencer was busy in
   either of the two periods before it arrives.

Rounding near a half
   The code arithmetic divided through a 32-bit reciprocal of
   256 (N0 + T0), which read a step just under a half as above it. A search
   over every trim, slope and count difference found 202 combinations whose
   code was one too high, none of them at the design slope (logic bench case
   trim 55, slope 73, count 43 above count27: exact step 10.49998, code 43
   against 42). The reciprocal now has 40 fraction bits, and the search finds
   none.

Real-number model
-----------------

Model clock before the first calibration
   The model bench held en low from time zero without an edge, so the
   controller never reset and its code stayed unknown. The model then left
   the fine bank out of the side's capacitance, and the tester procedure on
   the model found trim 96 at tt against 80 on transistors. The bench now
   drops en at 1 ns.

Bank plates floating in a block bench
   The first ramp bench started with en high at its operating point, where
   the plates of the bank bits that are off float at whatever the solver
   gives them. Side 1's ramp time then crept up by 0.4 ns over a
   microsecond. The block benches now raise en at 20 ns, as the product
   does, and the ramps settle within 0.3 us.

Swap interval of the ramp bench
   With the phases swapped every 1.3 half periods the ramp node overshot
   Vref, R's new node started higher than in the oscillator, and the ramp
   time came out 0.1 ns long, so the model's clock was 0.26% slow at tt.
   A first short ramp run now finds the ramp time, and the phases then swap
   at the ramp time plus the loop delay (0.07% at tt).

Side capacitance over temperature
   Taking the ramp time at -20 and 85 C as R(T) times the 27 C capacitance
   left the model 0.26% fast at 85 C (cal bench, tt, extracted core),
   because the side's capacitance grows by 0.33% from 27 to 85 C with its
   switches' junctions. Ramp runs at -20 and 85 C now give the capacitance's
   change, and the model agrees within 0.10% at tt.

Bank pins changed during a base ramp
   The ramp bench changed the bank pins for its first other config in the
   middle of the fourth base ramp, which it still counted as base. With code
   33 as that config the error was 0.02 ns, but with code 40 it moved the
   base ramp by 0.4 ns and the model's sweep from 0.70% to 0.19% at tt. The
   pins now change only during a side 2 ramp after an unused side 1 ramp.

Sensing window too short
   Cutting the sensing runs to 0.35 us of counting left 17 ring edges at
   85 C (about 49 MHz), under the 20 that the measurement needs, and the cal
   and sweep benches stopped at every corner in a clean-clone run. The
   window is now 0.5 us after 0.25 us of settling; at ff devices with high R
   and C, 85 C and ibias 5% low, 19 edges are still too few (design runs).

Loop delay load
   An extracted rc_core on each phase of the loop-delay bench made the run
   take 54 s. Its gates alone, with the phase wiring read from the
   extracted netlist, give the delay within 0.015 ns in 6 s.

Sign-off time
-------------

Extracted whole-circuit runs
   The first whole sign-off run on the extracted core took 35 minutes of
   wall time and 181 CPU-minutes on 8 cores, against 30 and 120. One
   extracted oscillator run costs about 16% more than the schematic's when
   it runs alone (33 s against 28.5 s at tt), but the cal bench ran three
   ngspice processes per corner beside signoff's own jobs, the machine
   carried up to 14 processes, and every run slowed. The loop bench alone
   took 13 to 15 minutes a corner for its 11 us with the ring running, and
   started last. The cal bench now runs two processes per corner. A longer
   maximum time step in the oscillator runs was tried and rejected: at 1 ns
   the frequency moved by 0.06% and at 5 ns by 7%.

Linear solver
   ngspice 45 uses Sparse 1.3 unless told otherwise. KLU ran the extracted
   oscillator deck 28% faster with the same periods to 0.003%, so every
   configuration now sets it. KLU breaks .noise, so the jitter decks select
   Sparse themselves.

Benches after the faster mirror
   With the period settled by the third cycle, the oscillator runs settle
   for 0.5 us and measure 2 periods (3 in the osc deck), the startup bench
   runs until four edges are expected (and longer only if they are not
   there), and the loop deck stops 1.8 us after done. The clean-clone run
   came to 28.8 minutes and 129 CPU-minutes before KLU, against 44.5 and 235.

Sensor kick
-----------

Copy charge on the mirror's gate lines
   Switching the sensor moved the clock. In the kick deck on the extracted
   core, ring_en rising lengthened one period by 0.95% at tt, and ring_en
   falling shortened one by 1.05% at ff_hot (0.33% at ss_cold). The istack
   copy caused it. While the ring is off its inner nodes float
   to vdds, and when the drain switches close xs1 falls by 0.32 V and xs1c
   by 0.80 V (tt). The cascode xcs changes from a full triode channel to
   saturation and takes about 27 fC from pstack (estimated from its gate
   area), and xms takes a few fC from pbias. Probed at tt, pstack fell 145 mV, pcasc 51 mV and pbias 7.4 mV,
   and because the sink at the bottom of rcasc takes a fixed 10 uA, the
   reference diode had to supply the charge back: ib rose by about 5% for
   tens of nanoseconds, and the resistor side of the next crossing sat
   15 mV high. The drawn wiring added 3.0 fF from ring_enb to pcasc, where
   their lanes ran side by side. With the copy's gates held on ideal
   sources in a scratch deck the kick fell to 0.35% (xcs's gate), 0.15%
   (with the ring_en and ring_enb wiring to the three lines also removed)
   and 0.02% (xms's gate as well). The regulator's istack
   node, the ring_en inverter and the supplies left 0.015% or less, a small
   shift of the period while the ring runs.

   The fix has four parts:

   * xcs is w=1 l=0.5, a sixteenth of its former gate area.
   * A dummy (lvt w=1 l=2, gate on pbias, source and drain on ring_en)
     returns xms's charge, and a pull-up on xs1 gated by ring_en brings xs1
     back to vdds within a nanosecond of ring_en falling, so that the two
     charges meet in time. The dummy is sized together with the 1 fF of
     wiring it adds from ring_en to pbias.
   * A 0.8 pF MOS bypass (lvt w=20 l=5) on pbias takes what the dummy
     leaves over.
   * pcasc's lane and lower track are drawn away from ring_enb (0.10 fF
     left).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - kick before, % (row 0.1)
        - 0.953
        - 0.333
        - 1.050
      * - kick after, %
        - 0.030
        - 0.025
        - 0.020
      * - the same with ring_en 48 to 80 ns later, %
        -
        - 0.025
        - 0.021
      * - ring frequency, 1.62 / 1.98 V, change
        - +2.0 / +2.3%
        - +0.4 / +1.0%
        - +5.3 / +5.5%
      * - vreg change from 1.62 to 1.98 V, mV, before / after (row 5)
        - 1.33 / 1.81
        - 2.80 / 3.86
        - 1.20 / 1.48

   The smaller cascode has its costs. Its lower gate-source voltage puts
   xs1 about 75 mV lower at tt, and xms, whose output conductance is high,
   runs istack higher, so the ring runs faster (regulator bench). The
   count moves with it, and the stored count, the design slope and the
   model's constants must be fitted again: the loop bench at ff_hot, still
   at count27 = 278, reads count 231 and code 22 against 220 and 17 before,
   and its done figure falls to 0 on the code band. The short cascode also
   follows vdds more, and vreg moves 1 mV more over supply at ss_cold. The
   bypass lowers pbias's ripple from the core's own switching from 8.3 to
   6.2 mV peak to peak, so the untrimmed clock at tt runs 0.10% faster
   (7.9918 against 7.9835 MHz), and the supply current reads 57.4 uA
   against 57.7. The first period after en at ss_cold, -20 C, ends at
   0.331 us. The block grows from 4,369 to 4,658 um².

   Other remedies were measured or weighed and not used:

   * An RC between pbias and the copy's gate cannot be built small. A MOS
     resistor with its gate on vss nearly turns off at ss_cold (pbias at
     0.82 V), and the isolated gate still trailed pbias by 0.15 V after
     1 us, so the clock drifted before ring_en rose. A poly resistor of
     the megohm needed would be about a millimetre of res_high_po, and the
     charge held on the copy's gate would move the count.
   * A dummy on pstack for the w=4 l=2 cascode gave 0.048% at tt but 0.19%
     at ss_cold (w=5 l=2), because at 1.62 V and -20 C the cascode sits
     in triode (0.09 V across it) and its charge no longer tracks the
     dummy's.
   * Cascodes between the two sizes kept more charge: w=2 l=1 gave 0.073,
     0.127 and 0.074% at tt, ss_cold and ff_hot, and w=4 l=1 0.115 and
     0.182% at tt and ff_hot. xms keeps w=4 l=2, since its size sets
     istack.
   * Switches at the source of xms stay excluded (see Stack current
     switched at the source).
   * A slow gate for xsr (an inverter of l=4 and l=8 devices with 25 fF)
     changed nothing (0.999% at tt), because the regulator's header lifts
     istack within 20 ns whatever the switch does.
   * A bias line of the copy's own needs a standing current of about 2 uA
     while the ring is off, on vdds against sense_off_current and on vdd
     the same waste.
   * 0.8 pF on pstack made the kick worse (0.065% at tt) and left the
     period that starts 0.35 us after en 0.14% long.

Tracking controller
-------------------

Divider at the ring's rate
   The first tracking controller stepped its divider one quotient bit a ring
   cycle with a plain subtraction and built the count's product with N0 + trim
   by a plain addition. The flow mapped both onto ripple full adders, and the
   26-bit step took 13.7 ns against the ring's 6.67 ns period (worst slack
   -6.53 ns at the slow corner). Dropping the flow's full-adder map for the
   whole design brought the synthesized area to 56,700 um², and a
   combinational divider read in Latch came to 53,500 um² with a path of
   about 160 ns from the trim pins through the divider to the code, against
   a 125 ns period less the pins' 25 ns of input delay. A divider
   clocked by clk was not tried, because its 40 or so flops would run at
   8 MHz all the time. Both ring-domain adders are now Kogge-Stone adders whose
   span signals are kept through synthesis, the first step's load comes from
   a flop of its own, and the divisor, which changes only while the code
   settles after a latch, has a false path from the ring domain's copy of the
   code. The flow then closes with 0.529 ns of slack at the slow corner and
   0.205 ns at the fast one.

Tracking interval at track 11 and above
   The interval's end was decoded from interval + 5 taken in four bits, so
   track 11 to 15 wrapped, and track 15 ended its interval after 16 periods
   instead of 2^20 (logic bench, interval decode at track 15). The sum is now
   five bits wide.

Decode glitch invisible with the kit's models
   The kit's Verilog models with UNIT_DELAY delay only their flops and switch
   every gate in zero time, so the state bits changed together and the
   decodes of the landed sequencer never glitched in Icarus. The logic bench
   now runs the synthesized netlist on models made from the Liberty
   functions, with a delay drawn for every gate and a clock-to-output delay
   for every flop drawn again at each edge. On a netlist of the landed
   sequencer (the new pins added and unused), the decode that feeds
   clear_sync glitched 14 times in 40 calibrations (0.38 ns on average), and
   2 of 24 calibrations with a ring edge placed within 2 ns after the end of
   Read latched code 0 with done high.

Code arithmetic at the ring's rate
   The count fed the code arithmetic throughout the window, so its multiplier
   switched at every ring edge, in the gate-level run as in the silicon. The
   landed sequencer's netlist took 45 s for 40 calibrations in that run. The
   arithmetic now sees the count only from the end of the window, and the
   223 cases of the bench take about 20 s on the new netlist.

Controller current
   The flow's current at 8 MHz with the ring stopped rose from 9.3 to 28.1 uA
   (the run that landed the controller in commit dfce6c1), against 5 uA in
   the plan's budget. The clean-clone run on commit 1fb4fd6,
   with the same controller, read 25.5 uA, so the figure moves by about 10%
   from one flow run to the next. The clk domain went from 22 to 66
   flops, of which the tracking interval counter (24) and the clk_slow divider
   (16) take most, and their clock tree grew with them; the power report
   gives about 0.35 uA a flop with its share of the tree. Clock gating of the
   interval counter while track is 0 and of the divider while slow_en is low
   is the lever, and it is not done.

Loop bench started with code 0
   The whole-loop deck holds en low from time zero, so the controller's
   asynchronous reset, which the behavioural RTL applies on an edge of en,
   never acted before the first calibration. Its code outputs started at 0,
   and the clock ran 8% fast at tt (114.9 against 125.3 ns), 11% at ss_cold
   and 6% at ff_hot until the calibration set the code to 32 as ring_en
   rose. That step was read as a kick of the sensor in the earlier loop runs.
   The deck now ORs a 10 ns power-on pulse into the controller's en, as the
   flops' level-sensitive reset would act in silicon, and the clock runs at
   code 32 from its first period. The sensor's own kick is measured in the
   kick deck.

Refit on the kick-free mirror
   The smaller istack cascode raised the ring's frequency by 2.0% at tt,
   0.4% at ss_cold and 5.3% at ff_hot (regulator bench), so every corner's
   stored count moved (283, 286 and 267 against 278, 283 and 255). With the
   loop's old pins, ff_hot counted 231 and latched code 22 against the cal
   bench's 17, and function_corners failed. The cal bench was rerun at the
   three corners on the new mirror and the loop's pins were set from it
   (trim 80, 34 and 154). N0, T0 and the design slope were kept: the
   single-slope drift reads 0.594%, 0.577% and 0.696% (was 0.431%, 0.582%
   and 0.852%), and ρ' was fitted to the fine-step runs at 0.433 (0.428 at
   ff_hot to 0.438 at ss_cold).

Tracking dithers at a code boundary
   In the model's tracking record at ss_cold and ff_hot the code at
   -20 C and 1.98 V alternates between two adjacent codes each
   recalibration while en_cal gives one of them. A count taken at the code
   in use is quantized before conversion, so its code-32 value lies within
   about one count either side of en_cal's, and near a code boundary the
   target flips with the code in use. Fitting ρ' to 0.433 (from the
   placeholder 0.465) moved the miss at ff_hot from 85 C to -20 C but did not
   remove it. The row stays open.
