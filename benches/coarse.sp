rc_core bank steps from the side's ramp time, coarse carries and fine carry

.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/comparator.spice

.param trim=63 code=32 phase=1

* bit k of a code as a logic level
.func bit(value, k) {vdd * (floor(value / 2**k) - 2 * floor(value / 2**(k + 1)))}

vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vreference reference 0 {vdd}
ibias reference ibias 10u
rbias reference ibias 50meg

* the mirror and the comparator are enabled from the start, because the mirror needs about
* 80 ns to settle and a ramp on a rising current would shrink every step
* the core is enabled at 20 ns with a 1 ns edge, and the ring stays off
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
ven en_drive 0 pwl(0 0 20n 0 21n {vdd})
ren en_drive en 1k
vring_en ring_en_drive 0 0
rring_en ring_en_drive ring_en 1k

* phase 1 ramps side 1 on nb with the resistor on na, phase 2 ramps side 2 on na
vphi1 phi1_drive 0 {vdd * (2 - phase)}
rphi1 phi1_drive phi1 1k
vphi2 phi2_drive 0 {vdd * (phase - 1)}
rphi2 phi2_drive phi2 1k

vt0 t0 0 {bit(trim, 0)}
vt1 t1 0 {bit(trim, 1)}
vt2 t2 0 {bit(trim, 2)}
vt3 t3 0 {bit(trim, 3)}
vt4 t4 0 {bit(trim, 4)}
vt5 t5 0 {bit(trim, 5)}
vt6 t6 0 {bit(trim, 6)}
vt7 t7 0 {bit(trim, 7)}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rt5 t5 trim5 1k
rt6 t6 trim6 1k
rt7 t7 trim7 1k
vc0 c0 0 {bit(code, 0)}
vc1 c1 0 {bit(code, 1)}
vc2 c2 0 {bit(code, 2)}
vc3 c3 0 {bit(code, 3)}
vc4 c4 0 {bit(code, 4)}
vc5 c5 0 {bit(code, 5)}
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k
rc5 c5 code5 1k

xbias vdd vdd 0 ibias bias_en ring_en na nb pbias pcasc istack bias_mirror
xdut vdd 0 na nb phi1 phi2 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ code0 code1 code2 code3 code4 code5 rc_core
xcmp vdd 0 nb na pbias pcasc bias_en cmp comparator

* the latch input and its wire on cmp, istack open as the sensing path is off
xcmp_load cmp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
set num_threads=1
set numdgt=12

* one transient for each code, the ramp from the release (hold falling) to 0.25 V
foreach phase 1 2
  alterparam phase = $phase
  alterparam code = 32
  foreach trim 63 64 127 128
    alterparam trim = $trim
    reset
    tran 0.05n 160n 0 0.1n
    let half = v(vdd)[0] / 2
    meas tran release when v(xdut.hold)=$&half fall=1
    if $phase = 1
      meas tran crossing when v(nb)=0.25 rise=1
    else
      meas tran crossing when v(na)=0.25 rise=1
    end
    let ramp = crossing - release
    set coarse$phase$trim = "$&ramp"
  end
  alterparam trim = 114
  foreach code 30 31 32 33
    alterparam code = $code
    reset
    tran 0.05n 160n 0 0.1n
    let half = v(vdd)[0] / 2
    meas tran release when v(xdut.hold)=$&half fall=1
    if $phase = 1
      meas tran crossing when v(nb)=0.25 rise=1
    else
      meas tran crossing when v(na)=0.25 rise=1
    end
    let ramp = crossing - release
    set fine$phase$code = "$&ramp"
  end
end

* coarse steps as a share of the side's capacitance, fine step in units of its neighbours' mean
setplot const
let step63_side1_pct = 100 * ($coarse164 - $coarse163) / $coarse163
let step127_side1_pct = 100 * ($coarse1128 - $coarse1127) / $coarse1127
let step63_side2_pct = 100 * ($coarse264 - $coarse263) / $coarse263
let step127_side2_pct = 100 * ($coarse2128 - $coarse2127) / $coarse2127
let carry_step_pct = max(max(step63_side1_pct, step127_side1_pct), max(step63_side2_pct, step127_side2_pct))
let lsb_side1 = ($fine131 - $fine130 + $fine133 - $fine132) / 2
let lsb_side2 = ($fine231 - $fine230 + $fine233 - $fine232) / 2
let fine31_side1_lsb = ($fine132 - $fine131 - lsb_side1) / lsb_side1
let fine31_side2_lsb = ($fine232 - $fine231 - lsb_side2) / lsb_side2
let fine_carry_lsb = max(abs(fine31_side1_lsb), abs(fine31_side2_lsb))
let fine_lsb_side1_pct = 100 * lsb_side1 / $fine131
let fine_lsb_side2_pct = 100 * lsb_side2 / $fine231
let ramp63_side1_ns = $coarse163 * 1e9
let ramp63_side2_ns = $coarse263 * 1e9
print carry_step_pct step63_side1_pct step127_side1_pct step63_side2_pct step127_side2_pct
print fine_carry_lsb fine31_side1_lsb fine31_side2_lsb fine_lsb_side1_pct fine_lsb_side2_pct
print ramp63_side1_ns ramp63_side2_ns
rusage time
.endc

.end
