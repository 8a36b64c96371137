# tm_counter (rtl/tm_counter.sv): the test-mode frequency counter, two clock domains.
# Read by the ORFS flow (flow/config.mk) and by flow/flow.py's OpenSTA run at each corner.
# Times in ns, capacitances in pF (the IHP Liberty's units).

set clk_ref_period 125.0
# osc is counted by its own flops. In use it runs up to ~6 MHz (fc 4.3 MHz x k(31) 1.3 = 5.6 MHz);
# 50 ns (20 MHz) covers that with over three times margin, for a part that trims out of range.
set osc_period 50.0

create_clock -name clk_ref -period $clk_ref_period [get_ports clk_ref]
create_clock -name osc -period $osc_period [get_ports osc]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# 5 % on-chip variation, early and late, cells and nets.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets from the registers' mean clock arrival ('signoff help timing').
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set inputs [get_ports {rst_n tm_en}]
set_input_delay {*}$outside -max 25.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 25.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Crossings, each way, bounded and without hold:
# clk_ref -> osc: win into the two-flop window synchroniser, and arm (with rst_n) into the
# osc-domain asynchronous reset; within one osc period, so both window edges arrive alike.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks osc] $osc_period
# clk_ref -> osc: asynchronous by design (synchroniser and reset release), no hold relation.
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks osc]
# osc -> clk_ref: the stopped count into code, latched 8 clk_ref cycles after the window
# closes; held to one clk_ref period.
set_max_delay -ignore_clock_latency -from [get_clocks osc] -to [get_clocks clk_ref] $clk_ref_period
# osc -> clk_ref: the count is still when code latches it, no hold relation.
set_false_path -hold -from [get_clocks osc] -to [get_clocks clk_ref]
