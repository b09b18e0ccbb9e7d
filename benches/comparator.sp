comparator delay, each input ramping past the other at the core's slope

.include $ROOT/spice/bias_mirror.spice
.include $ROOT/spice/phase_latch.spice

* supply through 0.5 ohm, half swing for the measures
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vhalf half 0 {vdd/2}

* enable at 100 ns, ring off, sides released at 1 us; logic through 1 kohm
ven en_drive 0 pwl(0 0 100n 0 100.5n {vdd})
vring_en ring_en_drive 0 0
vreset reset_drive 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)

* copy a: inn on the resistor, inp ramps past it (output rises)
ibias_a vdd ibias_a 10u
rbias_a vdd ibias_a 50meg
ren_a en_drive en_a 1k
rring_en_a ring_en_drive ring_en_a 1k
rreset_a reset_drive reset_a 1k
xbias_a vdd vdd 0 ibias_a en_a ring_en_a inn_a inp_a pbias_a pcasc_a 0 bias_mirror
xrh1_a inn_a r1_a 0 sky130_fd_pr__res_high_po w=0.69 l=19.5
xrh2_a r1_a r2_a 0 sky130_fd_pr__res_high_po w=0.69 l=19.5
xrh3_a r2_a r3_a 0 sky130_fd_pr__res_high_po w=0.69 l=19.5
xrg_a r3_a 0 sky130_fd_pr__res_generic_po w=1 l=6
xside_a 0 inp_a sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xreset_a inp_a reset_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdut_a vdd 0 inp_a inn_a pbias_a pcasc_a en_a out_a comparator
xlatch_a vdd 0 out_a en_a phi1_a phi2_a clk_a phase_latch

* copy b: inp on the resistor, inn ramps past it (output falls)
ibias_b vdd ibias_b 10u
rbias_b vdd ibias_b 50meg
ren_b en_drive en_b 1k
rring_en_b ring_en_drive ring_en_b 1k
rreset_b reset_drive reset_b 1k
xbias_b vdd vdd 0 ibias_b en_b ring_en_b inn_b inp_b pbias_b pcasc_b 0 bias_mirror
xrh1_b inp_b r1_b 0 sky130_fd_pr__res_high_po w=0.69 l=19.5
xrh2_b r1_b r2_b 0 sky130_fd_pr__res_high_po w=0.69 l=19.5
xrh3_b r2_b r3_b 0 sky130_fd_pr__res_high_po w=0.69 l=19.5
xrg_b r3_b 0 sky130_fd_pr__res_generic_po w=1 l=6
xside_b 0 inn_b sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xreset_b inn_b reset_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdut_b vdd 0 inp_b inn_b pbias_b pcasc_b en_b out_b comparator
xlatch_b vdd 0 out_b en_b phi1_b phi2_b clk_b phase_latch

* phase switch gates and the clock tree input
xphi1_a phi1_a 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xphi2_a phi2_a 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xclk_a clk_a 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xphi1_b phi1_b 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xphi2_b phi2_b 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xclk_b clk_b 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.control
set num_threads=1
save v(inp_a) v(inn_a) v(out_a) v(inp_b) v(inn_b) v(out_b) v(half)
tran 0.05n 1.16u 0 0.05n
meas tran cross_a when v(inp_a)=v(inn_a) td=1.01u
meas tran switch_a when v(out_a)=v(half) rise=1 td=1.01u
meas tran cross_b when v(inn_b)=v(inp_b) td=1.01u
meas tran switch_b when v(out_b)=v(half) fall=1 td=1.01u
meas tran vref_a find v(inn_a) at=1u
let rising_ns = (switch_a - cross_a) * 1e9
let falling_ns = (switch_b - cross_b) * 1e9
let delay_ns = (rising_ns + falling_ns + abs(rising_ns - falling_ns)) / 2
let vref_mv = vref_a * 1000
print vref_mv rising_ns falling_ns delay_ns
rusage time
.endc

.end
