surtick sensing path at both ends of the supply range

* two copies of the sensing path, each with the bias mirror that feeds its
* stack, at 0.9 and 1.1 times the 1.8 V row supply (1.62 and 1.98 V)
.param vlow={vdd*0.9} vhigh={vdd*1.1}

vlow low_source 0 {vlow}
rlow low_source low 0.5
vhigh high_source 0 {vhigh}
rhigh high_source high 0.5

* bias current from the SoC's reference, logic levels through 1 kohm
ilow low ibias_low 10u
rlow_bias low ibias_low 50meg
ihigh high ibias_high 10u
rhigh_bias high ibias_high 50meg
ven_low en_low_drive 0 pwl(0 0 50n 0 51n {vlow})
ren_low en_low_drive en_low 1k
ven_high en_high_drive 0 pwl(0 0 50n 0 51n {vhigh})
ren_high en_high_drive en_high 1k

xbias_low low low 0 ibias_low en_low en_low ia_low ib_low pbias_low pcasc_low istack_low bias_mirror
xreg_low low 0 istack_low en_low vreg_low sense_regulator
xring_low low 0 vreg_low en_low ring_clk_low sense_ring
xbias_high high high 0 ibias_high en_high en_high ia_high ib_high pbias_high pcasc_high istack_high bias_mirror
xreg_high high 0 istack_high en_high vreg_high sense_regulator
xring_high high 0 vreg_high en_high ring_clk_high sense_ring

* oscillator currents into 29.5 kohm, the ring into the counter's input
xra_low ia_low 0 sky130_fd_pr__res_generic_po w=1 l=612
xrb_low ib_low 0 sky130_fd_pr__res_generic_po w=1 l=612
xra_high ia_high 0 sky130_fd_pr__res_generic_po w=1 l=612
xrb_high ib_high 0 sky130_fd_pr__res_generic_po w=1 l=612
xload_low ring_clk_low 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xload_high ring_clk_high 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

.control
set num_threads=1
tran 0.2n 1.6u
meas tran low_mean avg v(vreg_low) from=0.8u to=1.6u
meas tran high_mean avg v(vreg_high) from=0.8u to=1.6u
* half of 1.62 and 1.98 V, as the row runs at vdd = 1.8
meas tran low_cycles trig v(ring_clk_low) val=0.81 rise=20 targ v(ring_clk_low) val=0.81 rise=60
meas tran high_cycles trig v(ring_clk_high) val=0.99 rise=20 targ v(ring_clk_high) val=0.99 rise=60
let vreg_low_mv = low_mean * 1000
let vreg_high_mv = high_mean * 1000
let vreg_delta_mv = abs(high_mean - low_mean) * 1000
let ring_low_mhz = 40 / low_cycles / 1e6
let ring_high_mhz = 40 / high_cycles / 1e6
let count_delta = abs(40 / high_cycles - 40 / low_cycles) * 4e-6
print vreg_low_mv vreg_high_mv vreg_delta_mv ring_low_mhz ring_high_mhz count_delta
rusage time
.endc

.end
