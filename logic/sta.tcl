# Times the routed tm_ctrl at one corner ($TM_CORNER: slow or fast) with a 5 % derate on cells
# and nets, early and late, and counts its slew, capacitance, fanout and antenna violations.
# Run by logic/run_flow.sh inside openroad, once a corner; prints
#   setup_slack_ns, hold_slack_ns, electrical_violations, antenna_violations
set results $::env(TM_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set lib [dict get {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} $::env(TM_CORNER)]
read_db $results/6_final.odb
read_liberty $platform/lib/$lib
read_sdc $results/6_final.sdc
source $platform/setRC.tcl
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup_slack_ns = [format %.4f [expr {1e9 * [sta::worst_slack_cmd max]}]]"
puts "hold_slack_ns = [format %.4f [expr {1e9 * [sta::worst_slack_cmd min]}]]"
set report [with_output_to_variable report_check_types -max_slew -max_capacitance -max_fanout -violators]
puts "electrical_violations = [regexp -all {\(VIOLATED\)} $report]"
puts "antenna_violations = [check_antennas]"
