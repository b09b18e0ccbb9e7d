set out $::env(FLOW_REPORT_DIR)

read_db $::env(RESULTS_DIR)/6_final.odb

# corners, typical for power only
define_corners slow fast typical
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
foreach lib $::env(LIB_FILES) { read_liberty -corner typical $lib }
foreach corner {slow fast typical} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# power as after calibration, with the ring stopped and only clk toggling;
# the ring clock is deleted before any timing update and the SDC is read
# again for timing, because the power engine crashes on a clock deleted
# after timing and on case analysis of the clock port
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
delete_clock [get_clocks ring_clk]
set_power_activity -global -activity 0
set_power_activity -input -activity 0
report_power -corner typical > $out/power_typical.rpt
set total [lindex [sta::design_power [sta::find_scene typical]] 3]
set current [format "current_ua = %.3f" [expr {$total / 1.8 * 1e6}]]

# timing with 5% derate
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst of setup and hold
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
    -group_path_count 5 > $out/timing_$corner.rpt
  set worst {}
  foreach min_max {-max -min} {
    set slack [sta::worst_slack $min_max -corner $corner]
    if {abs($slack) > 1e6} {
      error "no $min_max path at the $corner corner"
    }
    lappend worst $slack
  }
  puts [format "slack_%s_ns = %.3f" $corner [tcl::mathfunc::min {*}$worst]]
}

puts $current
