# Constraints of ratio_fsm

set clk_period 1000
set dead_time 15

# Define the switching clock
create_clock -name clk -period $clk_period [get_ports clk]

# Define the two phases as clocks of their own
# The phase generator raises PHA one dead time after the CLK rise and drops
# it at the CLK fall, and PHB likewise a half period later. The least dead
# time found at any corner is 17.3 ns, taken here as 15 ns. Latch A must
# close on the set launched at the CLK rise, so its setup check falls one
# dead time after that edge.
create_clock -name pha -period $clk_period \
  -waveform [list $dead_time [expr {$clk_period / 2}]] [get_ports pha]
create_clock -name phb -period $clk_period \
  -waveform [list [expr {$clk_period / 2 + $dead_time}] $clk_period] [get_ports phb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Keep EN out of timing
# EN clears the registers at once and is released through the two-stage
# synchroniser, and its gating of the outputs has no clock to meet.
set_false_path -from [get_ports en]

# Bound the comparator inputs
# The comparators switch at any time. A maximum delay of 20 ns keeps the
# bits of one CMP code close together at the registers, and a hold check
# against a clock they do not follow means nothing.
set async_inputs [get_ports {cmp[*] cmpo}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 20 -from $async_inputs -to [all_registers -data_pins]
set_false_path -hold -from $async_inputs

# Settle the state outputs within one dead time of their edge
# The rail, threshold and precharge selects must be in place before the
# next phase rises. The rail selects also move at the CLK fall, so the
# budget counts from whichever edge launched them.
set state_outputs [get_ports {vhiin vhiout pre sel1 sel23 sel12 sel107 der phen ratio[*]}]
set_max_delay $dead_time -to $state_outputs
set_min_delay 0 -to $state_outputs

# Check each switch enable against the phase that gates it
# A set must be steady at the output when its phase rises, one dead time
# after the CLK edge that launched it.
set switch_outputs [get_ports {sw[*]}]
set_output_delay 0 -clock pha $switch_outputs
set_output_delay 0 -clock phb -add_delay $switch_outputs

# Pair each latch with its own phase only
# A set held by one phase reaches the outputs only while that phase is
# high, so the other phase's rise never captures it.
set_false_path -from [get_clocks pha] -to [get_clocks phb]
set_false_path -from [get_clocks phb] -to [get_clocks pha]

# Drive and load like the logic bank
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
