# Figures of the routed logic at one corner, as sign-off times it: one Liberty, parasitics
# extracted afresh, the SDC on propagated clocks (flow/run.py runs it once for each corner)

set corner $::env(HAGLO_CORNER)
set out [open $::env(HAGLO_REPORT) w]
set_thread_count 1

# load the routed design with this corner's Liberty alone
read_liberty $::env(HAGLO_LIB)
read_db $::env(HAGLO_ODB)
set ::clock_tree_built 1
read_sdc $::env(HAGLO_SDC)

# extract with the flow's rules, scaled to the corner's RC (max RC slow, min RC fast)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HAGLO_RCX_RULES)
set rc $::env(HAGLO_RC_SCALE)
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
write_spef $::env(HAGLO_SPEF)
read_spef $::env(HAGLO_SPEF)
puts $out "corner $corner"
puts $out "rc_scale $rc"

# check the constraints as read: a warning means paths left out of the slack
sta::redirect_file_begin $::env(HAGLO_CHECK)
check_setup -verbose
sta::redirect_file_end

# report the worst setup and hold slack (recovery and removal included)
puts $out "setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts $out "hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
sta::redirect_file_begin $::env(HAGLO_PATHS)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
sta::redirect_file_end

# measure the derate as applied: the worst clk_log register path's arrival with and without it
proc path_arrival { kind from to } {
  set ends [find_timing_paths -path_delay $kind -from $from -to $to -path_group clk_log \
              -group_path_count 1]
  if { [llength $ends] != 1 } {
    error "[llength $ends] $kind paths where one was sought"
  }
  set p [lindex $ends 0]
  return [list [$p data_arrival_time] [get_property $p startpoint] [get_property $p endpoint]]
}
set late [path_arrival max [all_registers -clock_pins] [all_registers -data_pins]]
set early [path_arrival min [all_registers -clock_pins] [all_registers -data_pins]]
unset_timing_derate
set late0 [path_arrival max [lindex $late 1] [lindex $late 2]]
set early0 [path_arrival min [lindex $early 1] [lindex $early 2]]
puts $out "late_derate [expr {[lindex $late 0] / [lindex $late0 0]}]"
puts $out "early_derate [expr {[lindex $early 0] / [lindex $early0 0]}]"
read_sdc $::env(HAGLO_SDC)

# count cells, core area, antennas and power once, at the typical corner
if { $corner == "typ" } {
  set block [ord::get_db_block]
  set cells 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master getType] != "CORE_SPACER" && ![string match "sg13g2_fill_*" [$master getName]] } {
      incr cells
    }
  }
  puts $out "cells $cells"
  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  puts $out "core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
  set ant [check_antennas -report_file $::env(HAGLO_ANTENNA)]
  puts $out "antenna_violations $ant"

  # report power with both clocks at their nominal 62.5 MHz (250 MHz / 4, 4 GHz / 64) and OpenSTA's
  # default activity (each input 0.1 toggles a cycle)
  create_clock -name clk_log -period 16.0 [get_ports clk_log]
  create_clock -name clk_cnt -period 16.0 [get_ports clk_cnt]
  set_propagated_clock [all_clocks]
  sta::redirect_file_begin $::env(HAGLO_POWER)
  report_power
  sta::redirect_file_end
}
close $out
