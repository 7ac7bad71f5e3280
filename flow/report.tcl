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

# find the clock gate (rtl/haglo_clkgate.sv): its one latch, and the latched enable that the AND reads
proc gate_latch {} {
  set latches {}
  foreach cell [get_cells -hierarchical *] {
    if { [regexp {^sg13g2_dl[hl]} [get_property $cell ref_name]] } {
      lappend latches $cell
    }
  }
  if { [llength $latches] != 1 } {
    error "[llength $latches] latches where the clock gate's one was sought"
  }
  return [lindex $latches 0]
}
set latch [gate_latch]
set gate_en [get_pins -of_objects $latch -filter "direction == output"]
set gate_d [get_pins -of_objects $latch -filter "lib_pin_name == D"]
if { [llength $gate_en] != 1 || [llength $gate_d] != 1 } {
  error "the clock gate's latch has no single D and Q"
}

# report the gate's checks: OpenSTA's inferred clock-gating setup and hold on the AND that the
# latched enable feeds, and the latch's own setup from the enable's logic
proc gate_slack { kind pin } {
  set worst ""
  foreach p [find_timing_paths -path_delay $kind -through $pin -group_path_count 8 -endpoint_path_count 8] {
    if { [$p is_gated_clock] } {
      set s [$p slack]
      if { $worst == "" || $s < $worst } {
        set worst $s
      }
    }
  }
  if { $worst == "" } {
    error "no clock-gating $kind check through [get_full_name $pin]"
  }
  return [expr {$worst * 1e9}]
}
puts $out "gate_setup_slack_ns [gate_slack max $gate_en]"
puts $out "gate_hold_slack_ns [gate_slack min $gate_en]"
sta::redirect_file_begin $::env(HAGLO_GATE)
puts "clock gate latch [get_full_name $latch] ([get_property $latch ref_name])"
report_checks -path_delay max -through $gate_en -format full_clock_expanded -digits 3
report_checks -path_delay min -through $gate_en -format full_clock_expanded -digits 3
report_checks -path_delay max -to $gate_d -format full_clock_expanded -digits 3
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

  # report power running, with both clocks at their nominal 62.5 MHz (250 MHz / 4, 4 GHz / 64)
  # and OpenSTA's default activity (each input 0.1 toggles a cycle)
  create_clock -name clk_log -period 16.0 [get_ports clk_log]
  create_clock -name clk_cnt -period 16.0 [get_ports clk_cnt]
  set_propagated_clock [all_clocks]
  sta::redirect_file_begin $::env(HAGLO_POWER)
  report_power
  sta::redirect_file_end

  # report power in STANDBY: clk_log at 16 ns, clk_cnt stopped with the VCO, every other input
  # idle, and the gate's latched enable held off. Timing takes the case analysis (the gated tree
  # then carries no clock), but report_power does not read it, so the same pin also gets an
  # activity of 0 at duty 0, from which report_power propagates a still gated clock
  delete_clock [get_clocks clk_cnt]
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity 0
  set_case_analysis 0 $gate_en
  set_power_activity -pins $gate_en -activity 0 -duty 0
  set gate_and [get_cells -of_objects [get_pins -of_objects [get_nets -of_objects $gate_en] \
                                         -filter "direction == input"]]
  if { [llength $gate_and] != 1 } {
    error "the clock gate's latch feeds [llength $gate_and] cells where its AND was sought"
  }
  set gclk [get_pins -of_objects $gate_and -filter "direction == output"]
  set act [get_property $gclk activity]
  if { [lindex $act 0] != 0 || [lindex $act 1] != 0 } {
    error "the gated clock [get_full_name $gclk] still toggles in report_power's view: $act"
  }
  sta::redirect_file_begin $::env(HAGLO_STANDBY_POWER)
  puts "gate enable held off: case analysis 0 and activity 0, duty 0 on [get_full_name $gate_en]"
  puts "gated clock in report_power: activity [lindex $act 0], duty [lindex $act 1] on [get_full_name $gclk]"
  report_power
  sta::redirect_file_end
}
close $out
