current_design surtick_ctrl

set clk_period 125.0
set ring_period 6.67
set io_fraction 0.2

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]

# the domains meet in the two-flop synchronizers of the window and clear
# flops, in the code, which the ring domain samples while it is static, and
# in the count and quotient, which clk reads three periods after the window
# closes
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks ring_clk]

# the ring domain's copy of the code, and the divisor made from it, change
# only while the code settles after a latch, at least 8 periods before the
# window opens, so their paths need not settle in one ring period
set_false_path -from [get_cells {code_seen*}] -to [get_cells {divisor*}]

# static pins and outputs
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports {trim[*] slope[*] slope_hot[*] count27[*] track[*]}]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# en is released with no reset synchronizer, which is safe because no
# register that matters moves on the first edges after reset: the sequencer
# waits in Idle for a synchronized en_cal, ring_en holds the ring stopped,
# clk_slow waits for its synchronized enable, and the tracking interval, which
# takes track again at every edge until the first calibration ends, is not
# used before then
set_false_path -from [get_ports {en en_cal slow_en}]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
