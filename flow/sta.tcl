set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set corner $::env(TIMING_CORNER)
set flow_dir [file dirname [file normalize [info script]]]
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# setup at the slow view, hold at the fast one, each in its own session
switch $corner {
    slow {set liberty sky130_fd_sc_hd__ss_100C_1v60.lib; set kind max; set check setup}
    fast {set liberty sky130_fd_sc_hd__ff_n40C_1v95.lib; set kind min; set check hold}
    default {error "TIMING_CORNER must be slow or fast, not $corner"}
}
read_liberty $kit_lib/$liberty
read_verilog $results/6_final.v
link_design test_control

read_sdc $flow_dir/test_control.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# the flow extracts one typical set of parasitics, used at both corners
read_spef $results/6_final.spef

set path $reports/sta_${check}_${corner}.rpt
set channel [open $path w]
puts $channel "$check at $corner ($liberty), derate early 0.95 late 1.05, routed parasitics"
close $channel
sta::redirect_file_append_begin $path
check_setup -verbose
report_checks -path_delay $kind -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -violators
report_worst_slack -$kind -digits 3
sta::redirect_file_end
