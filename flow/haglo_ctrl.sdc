# haglo_ctrl timing constraints
#
# Before the clock tree the clocks are ideal; once it is built (::clock_tree_built, set by
# flow/post_cts.tcl and flow/report.tcl) they are propagated. Port budgets count from the clock
# ports.

# clk_log = ref/4: at most 256.25/4 = 64.06 MHz; 14 ns (71.4 MHz) leaves 11 % of margin
create_clock -name clk_log -period 14.0 [get_ports clk_log]

# clk_cnt = VCO/64 through the helper's /16 and a TSPC /4: band search sees the VCO up to about
# 4.6 GHz (72 MHz), and the plan's top band at the fast corner gives 80 MHz; 12.5 ns covers both
create_clock -name clk_cnt -period 12.5 [get_ports clk_cnt]

# jitter of the TSPC dividers and the reference, and a margin for the tree
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on-chip variation, early and late, on cells and nets, clock and data, at every corner
set derate_pct 5
set_timing_derate -early -cell_delay [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -early -net_delay [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late -cell_delay [expr {1.0 + $derate_pct / 100.0}]
set_timing_derate -late -net_delay [expr {1.0 + $derate_pct / 100.0}]

# the inputs come from the dividers' and the analog blocks' CMOS outputs, about a 4x buffer;
# the outputs drive analog switch gates and a short wire, 10 fF
set data_inputs [get_ports {rst_n lo hi act addr[*] wdata[*] we}]
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_log clk_cnt}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# the register bus is synchronous to clk_log: 30 % of the period each side for the host's logic
set_input_delay -clock clk_log -max 4.2 $bus_inputs
set_input_delay -clock clk_log -min 0.0 $bus_inputs

# every output but log_rstn is a clk_log register: readback and the analog blocks' controls,
# 30 % of the period for their wires and level shifting, no hold budget
set reg_outputs [get_ports {rdata[*] cb[*] fb[*] iso preset psel0 psel1 tsel gear fll_en act_clr
                            div_rstn cnt_rstn en pd locked band_fail lost fine_exhausted standby}]
set_output_delay -clock clk_log -max 4.2 $reg_outputs
set_output_delay -clock clk_log -min 0.0 $reg_outputs

# lo, hi and act are asynchronous (win_comp's flags, the helper's latched act) into two-flop
# synchronisers; rst_n is asynchronous into the reset synchronisers, and passes straight to
# log_rstn (the clk_log /4's reset). A nominal clk_log delay makes them timed paths; the bound
# below replaces their setup and recovery checks and keeps the wires to the first flop short.
set async_inputs [get_ports {lo hi act rst_n}]
set_input_delay -clock clk_log 0.0 $async_inputs
set_output_delay -clock clk_log 0.0 [get_ports log_rstn]
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# clk_log and clk_cnt are asynchronous: the counter's gate and its echo cross through
# synchronisers (rtl/haglo_sync2.sv), and the count is read once the echo has fallen, two
# clk_log cycles after clk_cnt last moved it; each crossing is bounded by one clk_cnt period
set_max_delay 12.5 -ignore_clock_latency -from [get_clocks clk_log] -to [get_clocks clk_cnt]
set_max_delay 12.5 -ignore_clock_latency -from [get_clocks clk_cnt] -to [get_clocks clk_log]
set_false_path -hold -from [get_clocks clk_log] -to [get_clocks clk_cnt]
set_false_path -hold -from [get_clocks clk_cnt] -to [get_clocks clk_log]

# the clock gate (rtl/haglo_clkgate.sv) needs no constraint: OpenSTA times its latch against
# clk_log's rising edge and infers clock-gating checks on its AND, the latched enable settled
# before the rising edge and held past the falling one (flow/report.tcl reports both)
