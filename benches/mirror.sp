surtick bias mirror output current against output voltage

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sense_regulator.spice

* supplies through 0.5 ohm; the bias current from the SoC's reference
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vdds vdds_source 0 {vdd}
rvdds vdds_source vdds 0.5
vreference reference 0 {vdd}
ibias reference ibias 10u
rbias reference ibias 50meg

* en high and ring_en low through 1 kohm
ven en_drive 0 {vdd}
ren en_drive en 1k
vring_en ring_en_drive 0 0
rring_en ring_en_drive ring_en 1k

xdut vdd vdds 0 ibias en ring_en ia ib pbias pcasc istack bias_mirror

* outputs forced, comparator inputs a few mV either side of 0.3 V
vout_a ia 0 0.3
vout_b ib 0 0.3
vinp inp 0 0.29
vinn inn 0 0.31
xcomparator vdd 0 inp inn pbias pcasc en out comparator
xregulator vdds 0 istack ring_en vreg sense_regulator

.control
set num_threads=1
* The transient fallback is switched off, so that an operating point that
* does not converge stops the run instead of returning a relaxed state.
optran 1 1 1 0 10u 0

dc vout_a 0.05 0.45 0.01
let ia_sweep = abs(i(vout_a))
meas dc ia_nominal find ia_sweep at=0.3
let ia_ua = ia_nominal * 1e6
let change_a_pct = (vecmax(ia_sweep) - vecmin(ia_sweep)) / ia_nominal * 100
print ia_ua change_a_pct

alter vout_a dc=0.3
dc vout_b 0.05 0.45 0.01
let ib_sweep = abs(i(vout_b))
meas dc ib_nominal find ib_sweep at=0.3
let ib_ua = ib_nominal * 1e6
let change_b_pct = (vecmax(ib_sweep) - vecmin(ib_sweep)) / ib_nominal * 100
print ib_ua change_b_pct

let changes = vector(2)
let changes[0] = dc1.change_a_pct
let changes[1] = change_b_pct
let output_change_pct = vecmax(changes)
print output_change_pct
.endc

.end
