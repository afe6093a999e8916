# NAVE-TALLY logic constraints (ns, pF)

set clk_period 10.0
set tap_period $::env(TAP_PERIOD_NS)
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]
for {set k 0} {$k < 11} {incr k} {
  create_clock -name ck$k -period $tap_period [get_ports "ck\[$k\]"]
}
set tap_clocks [get_clocks ck*]
if {$tree_built} { set_propagated_clock [all_clocks] }

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports ck*]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]

# Ports against clk
# The pins meet clk-domain registers outside, so their budgets count from the mean
# arrival of clk at our own registers once the tree is built.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Tap counts into the sample register
# The Gray counts are sampled asynchronously and the resolution register gives them a
# whole clk period to settle, so we bound each bit's delay instead of timing the crossing.
# Three quarters of a tap period, clock latency aside, keeps the spread between the bits
# of one count near half a tap period or less, because every bit's path begins with a
# clock-to-Q of 0.25 ns or more and ends with a setup time. A sample taken mid-increment
# then sees at most one Gray step in flight and is off by one edge at most.
set_max_delay -ignore_clock_latency [expr {0.75 * $tap_period}] -from $tap_clocks -to [get_clocks clk]
set_false_path -hold -from $tap_clocks -to [get_clocks clk]

# Gray decode ahead of the resolution register
# The decode is held to half a clk period, which leaves the other half for a
# metastable sample to resolve.
set sampled [get_cells tally.sampled*]
set resolved [get_cells tally.resolved*]
if {![llength $sampled] || ![llength $resolved]} { error "no sample or resolution registers found" }
set_max_delay [expr {$clk_period / 2}] -from $sampled -to $resolved

# Reset release in the tap counters
# rst_n is released while run is low and the ring is held, and run rises two clk edges
# later, so no tap edge comes near the release. It only has to arrive within one clk period.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n] -to $tap_clocks
set_false_path -hold -from [get_ports rst_n] -to $tap_clocks
