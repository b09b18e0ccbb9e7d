current_design surtick_ctrl

set clk_period 125.0
set ring_period 6.67
set io_fraction 0.2

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]

# the domains meet only in the two-flop synchronizers of window and clear,
# and in the count, which clk reads three periods after the window closes
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks ring_clk]

# static pins and outputs
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports {trim[*] slope[*] count27[*]}]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# en is released with no reset synchronizer, which is safe because no
# register moves on the first edges after reset (the sequencer waits in Idle
# for a synchronized en_cal, and ring_en holds the ring stopped)
set_false_path -from [get_ports {en en_cal}]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
