surtick jitter estimate from the comparator input noise at a crossing

* ngspice refuses .noise under KLU
.option sparse

.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/comparator.spice

* supplies through 0.5 ohm, bias current from the SoC's reference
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

xbias vdd vdds 0 ibias en ring_en na nb pbias pcasc istack bias_mirror
rstack istack 0 1meg

* rc_core in phase 1, resistor and its switch on na, side 2 in reset
xmra na vdd rtop 0 sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmrb nb 0 rtop 0 sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
xrh1 rtop r1 0 sky130_fd_pr__res_high_po w=0.69 l=19.5
xrh2 r1 r2 0 sky130_fd_pr__res_high_po w=0.69 l=19.5
xrh3 r2 r3 0 sky130_fd_pr__res_high_po w=0.69 l=19.5
xrg r3 0 sky130_fd_pr__res_generic_po w=1 l=6
xmda na 0 na 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xms2 na 0 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* side 1 on nb at trim 80, code 32 (304 units)
xms1 nb vdd side1 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmdb nb vdd nb 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xcside 0 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=304 mult=304

* the bench holds side 1 at the level of na and sinks ib
* voffset cancels the comparator offset and is the noise input
vlevel level 0 0.3
voffset drive level dc 0 ac 1
rdrive drive side1 10

xcmp vdd 0 nb na pbias pcasc en out comparator

* top-level capacitors of surtick_analog
xcna na 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xcnb nb 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xcout out 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcpbias pbias 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcpcasc pcasc 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
set num_threads=1
* no transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0

* each analysis opens a new plot, so results are carried in variables
op
let vref = v(na)
let half = v(vdd) / 2
set vref = $&vref
set half = $&half
alter vlevel dc = $vref

* trip point, coarse then fine
dc voffset -20m 20m 0.1m
meas dc coarse when v(out)=$half
let low = coarse - 0.2m
let high = coarse + 0.2m
dc voffset $&low $&high 1u
meas dc trip when v(out)=$half
alter voffset dc = $&trip

* ramp slope from ib and the extracted side capacitance at the typical trim
op
let slope = i(vlevel) / 2.1p * 1e-6
set slope_mv_per_ns = $&slope

* The band ends at 140 MHz, the noise bandwidth that transient crossings showed
* with white noise added on side 1 at this ramp. The comparator is overdriven
* through a crossing, and its 10 MHz small-signal bandwidth would give well
* under half the noise. The trailing 1 keeps each device's share.
noise v(out) voffset dec 50 10k 140meg 1
let noise = inoise_total * 1e6
set noise_uv = $&noise

* resistor share, from the input-referred totals of its segments
let resistor = inoise_total_r.xrh1.rbody^2 + inoise_total_r.xrh1.rhead^2
let resistor = resistor + inoise_total_r.xrh2.rbody^2 + inoise_total_r.xrh2.rhead^2
let resistor = resistor + inoise_total_r.xrh3.rbody^2 + inoise_total_r.xrh3.rhead^2
let resistor = resistor + inoise_total_r.xrg.rsky130_fd_pr__res_generic_po^2
let resistor = sqrt(resistor) * 1e6
set resistor_noise_uv = $&resistor

let edge = $noise_uv / $slope_mv_per_ns
let period = edge * sqrt(2)
set edge_jitter_ps = $&edge
set period_jitter_ps = $&period

echo "noise_uv = $noise_uv"
echo "slope_mv_per_ns = $slope_mv_per_ns"
echo "edge_jitter_ps = $edge_jitter_ps"
echo "period_jitter_ps = $period_jitter_ps"
echo "resistor_noise_uv = $resistor_noise_uv"
.endc

.end
