surtick whole loop, controller in d_cosim, each corner's own trim and stored count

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

* The tester's trim and stored count of each corner (cal bench), which its
* supply names: 1.62 V is ss_cold, 1.98 V ff_hot and 1.8 V tt. The code that
* the cal bench gives at the corner's temperature and supply, for either window
* phase, and its calibrated frequency at 27 C and 1.8 V go to the post.
.param trim_code={vdd < 1.7 ? 34 : vdd > 1.9 ? 154 : 80}
.param count27_code={vdd < 1.7 ? 286 : vdd > 1.9 ? 267 : 283}
.param code_low={vdd < 1.7 ? 38 : vdd > 1.9 ? 17 : 32}
.param code_high={vdd < 1.7 ? 38 : vdd > 1.9 ? 17 : 32}
.param freq27_mhz={vdd < 1.7 ? 7.9807 : vdd > 1.9 ? 7.9918 : 7.9917}
.csparam trim_code={trim_code}
.csparam count27_code={count27_code}
.csparam code_low={code_low}
.csparam code_high={code_high}
.csparam freq27_mhz={freq27_mhz}

* single slope 77 (0.3008 codes per count) on both slope pins, tracking and clk_slow off
.param slope_code=77 slope_hot_code=77 track_code=0
.func bit(value, place) {floor(value / 2**place) - 2 * floor(value / 2**(place + 1))}

* trim to the banks through 1 kohm and to the controller
vtrim0 trim0_drive 0 {vdd * bit(trim_code, 0)}
rt0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {vdd * bit(trim_code, 1)}
rt1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 {vdd * bit(trim_code, 2)}
rt2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 {vdd * bit(trim_code, 3)}
rt3 trim3_drive trim3 1k
vtrim4 trim4_drive 0 {vdd * bit(trim_code, 4)}
rt4 trim4_drive trim4 1k
vtrim5 trim5_drive 0 {vdd * bit(trim_code, 5)}
rt5 trim5_drive trim5 1k
vtrim6 trim6_drive 0 {vdd * bit(trim_code, 6)}
rt6 trim6_drive trim6 1k
vtrim7 trim7_drive 0 {vdd * bit(trim_code, 7)}
rt7 trim7_drive trim7 1k

xtop vdd vdds 0 ibias en ring_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ code0 code1 code2 code3 code4 code5 clk_out ring_clk surtick_analog

* clock tree input
xclock_load clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* static words, straight into the controller's input bridges
vslow_en slow_en 0 0
vslope9 slope9 0 {vdd * bit(slope_code, 9)}
vslope8 slope8 0 {vdd * bit(slope_code, 8)}
vslope7 slope7 0 {vdd * bit(slope_code, 7)}
vslope6 slope6 0 {vdd * bit(slope_code, 6)}
vslope5 slope5 0 {vdd * bit(slope_code, 5)}
vslope4 slope4 0 {vdd * bit(slope_code, 4)}
vslope3 slope3 0 {vdd * bit(slope_code, 3)}
vslope2 slope2 0 {vdd * bit(slope_code, 2)}
vslope1 slope1 0 {vdd * bit(slope_code, 1)}
vslope0 slope0 0 {vdd * bit(slope_code, 0)}
vslope_hot9 slope_hot9 0 {vdd * bit(slope_hot_code, 9)}
vslope_hot8 slope_hot8 0 {vdd * bit(slope_hot_code, 8)}
vslope_hot7 slope_hot7 0 {vdd * bit(slope_hot_code, 7)}
vslope_hot6 slope_hot6 0 {vdd * bit(slope_hot_code, 6)}
vslope_hot5 slope_hot5 0 {vdd * bit(slope_hot_code, 5)}
vslope_hot4 slope_hot4 0 {vdd * bit(slope_hot_code, 4)}
vslope_hot3 slope_hot3 0 {vdd * bit(slope_hot_code, 3)}
vslope_hot2 slope_hot2 0 {vdd * bit(slope_hot_code, 2)}
vslope_hot1 slope_hot1 0 {vdd * bit(slope_hot_code, 1)}
vslope_hot0 slope_hot0 0 {vdd * bit(slope_hot_code, 0)}
vcount27_11 count27_11 0 {vdd * bit(count27_code, 11)}
vcount27_10 count27_10 0 {vdd * bit(count27_code, 10)}
vcount27_9 count27_9 0 {vdd * bit(count27_code, 9)}
vcount27_8 count27_8 0 {vdd * bit(count27_code, 8)}
vcount27_7 count27_7 0 {vdd * bit(count27_code, 7)}
vcount27_6 count27_6 0 {vdd * bit(count27_code, 6)}
vcount27_5 count27_5 0 {vdd * bit(count27_code, 5)}
vcount27_4 count27_4 0 {vdd * bit(count27_code, 4)}
vcount27_3 count27_3 0 {vdd * bit(count27_code, 3)}
vcount27_2 count27_2 0 {vdd * bit(count27_code, 2)}
vcount27_1 count27_1 0 {vdd * bit(count27_code, 1)}
vcount27_0 count27_0 0 {vdd * bit(count27_code, 0)}
vtrack3 track3 0 {vdd * bit(track_code, 3)}
vtrack2 track2 0 {vdd * bit(track_code, 2)}
vtrack1 track1 0 {vdd * bit(track_code, 1)}
vtrack0 track0 0 {vdd * bit(track_code, 0)}

* The flops' reset acts while en is low, but the behavioural RTL resets only on an
* edge of en, which a deck that starts with en low never gives; a power-on pulse
* ORed into the controller's en makes that edge, or its code would start at 0.
vpower_on power_on 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
apower_on [power_on] [d_power_on] to_logic
aen_reset [d_en_pin d_power_on] d_en power_on_or
.model power_on_or d_or rise_delay=0.1n fall_delay=0.1n

* into the controller: input buffers of 0.2 ns at half supply
ainputs [clk_out ring_clk en en_cal slow_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ slope9 slope8 slope7 slope6 slope5 slope4 slope3 slope2 slope1 slope0
+ slope_hot9 slope_hot8 slope_hot7 slope_hot6 slope_hot5 slope_hot4 slope_hot3 slope_hot2 slope_hot1 slope_hot0
+ count27_11 count27_10 count27_9 count27_8 count27_7 count27_6 count27_5 count27_4 count27_3 count27_2 count27_1 count27_0
+ track3 track2 track1 track0]
+ [d_clk d_ring d_en_pin d_cal d_slow_en d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0
+ d_h9 d_h8 d_h7 d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_h0
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_k3 d_k2 d_k1 d_k0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n

actrl [d_clk d_ring d_en d_cal d_slow_en d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0
+ d_h9 d_h8 d_h7 d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_h0
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_k3 d_k2 d_k1 d_k0]
+ [d_ring_en d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_clk_slow] controller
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
echo "trim = $&trim_code" > pins.txt
echo "count27 = $&count27_code" >> pins.txt
echo "code_low = $&code_low" >> pins.txt
echo "code_high = $&code_high" >> pins.txt
echo "freq27_mhz = $&freq27_mhz" >> pins.txt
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
