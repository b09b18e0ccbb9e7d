surtick clock while the sensor is switched on and off, typical trim, fine code 32

.include $ROOT/build/xschem/surtick_analog.spice

* supplies through 0.5 ohm; the bias current from the SoC's reference
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vdds vdds_source 0 {vdd}
rvdds vdds_source vdds 0.5
vreference reference 0 {vdd}
ibias reference ibias 10u
rbias reference ibias 50meg

* enable at 100 ns through 1 kohm
ven en_drive 0 pwl(0 0 100n 0 101n {vdd})
ren en_drive en 1k

* ring_en as the controller drives it, on at 1.2 us and off at 2.2 us
vring_en ring_en_drive 0 pwl(0 0 1.2u 0 1.2003u {vdd} 2.2u {vdd} 2.2003u 0)
rring_en ring_en_drive ring_en 500

* typical trim T0 = 80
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

* fine code 32
rc0 trim_low code0 1k
rc1 trim_low code1 1k
rc2 trim_low code2 1k
rc3 trim_low code3 1k
rc4 trim_low code4 1k
rc5 trim_high code5 1k

xtop vdd vdds 0 ibias en ring_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ code0 code1 code2 code3 code4 code5 clk_out ring_clk surtick_analog

* clock tree input and the controller's ring counter
xclock_load clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring_load ring_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

.control
set num_threads=1
* three periods at ss_cold after ring_en falls
tran 0.5n 2.75u
wrdata kick.txt v(clk_out) v(ring_en)
rusage time
.endc

.end
