surtick whole loop, controller in d_cosim, typical trim and stored count

.include $ROOT/build/xschem/surtick_analog.spice

* supplies through 0.5 ohm; the bias current from the SoC's reference
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vdds vdds_source 0 {vdd}
rvdds vdds_source vdds 0.5
vreference reference 0 {vdd}
ibias reference ibias 10u
rbias reference ibias 50meg

* en at 100 ns, en_cal at 0.3 us, both through 1 kohm
ven en_drive 0 pwl(0 0 100n 0 101n {vdd})
ren en_drive en 1k
vcal en_cal_drive 0 pwl(0 0 0.3u 0 0.301u {vdd})
rcal en_cal_drive en_cal 1k

* typical trim T0 = 80, to the banks and to the controller
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rt0 trim_low trim0 1k
rt1 trim_low trim1 1k
rt2 trim_low trim2 1k
rt3 trim_low trim3 1k
rt4 trim_high trim4 1k
rt5 trim_low trim5 1k
rt6 trim_high trim6 1k
rt7 trim_low trim7 1k

xtop vdd vdds 0 ibias en ring_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ code0 code1 code2 code3 code4 code5 clk_out ring_clk surtick_analog

* clock tree input
xclock_load clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* into the controller: input buffers of 0.2 ns at half supply
ainputs [clk_out ring_clk en en_cal trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0]
+ [d_clk d_ring d_en d_cal d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n

* slope and stored count pins, tied off
alow d_low tie_low
ahigh d_high tie_high
.model tie_low d_pulldown
.model tie_high d_pullup

* slope 77 (0.3008 codes per count) and count27 = 278, MSB first
actrl [d_clk d_ring d_en d_cal d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_low d_low d_low d_high d_low d_low d_high d_high d_low d_high
+ d_low d_low d_low d_high d_low d_low d_low d_high d_low d_high d_high d_low]
+ [d_ring_en d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/surtick_ctrl.vvp"]

* out of the controller: 0.3 ns edges behind 500 ohm of driver resistance
aoutputs [d_ring_en d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ [ring_en_drive code5_drive code4_drive code3_drive code2_drive code1_drive code0_drive done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
rring_en ring_en_drive ring_en 500
rcode5 code5_drive code5 500
rcode4 code4_drive code4 500
rcode3 code3_drive code3 500
rcode2 code2_drive code2 500
rcode1 code1_drive code1 500
rcode0 code0_drive code0 500
xdone_load done 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* ngspice's default reltol: the ring's edges at 1e-4 doubled the run, and the loop's
* frequency, count and done agree with a 1e-4 run within 0.01% and two counts
.option reltol=1e-3

.control
set num_threads=1
* end 1.8 us after done, nine clock periods at the slowest corner
stop when v(done) > 0.8
tran 0.5n 11u
let stopped = time[length(time) - 1]
if stopped < 10.99u
  delete all
  if stopped < 9.2u
    let tend = stopped + 1.8u
    stop when time > $&tend
  end
  resume
end
wrdata loop.txt v(clk_out) v(done) v(ring_en) v(ring_clk) v(en_cal) i(vdds) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
rusage time
.endc

.end
