# Insertion delays of tests/cases/flow_taps.v with assigned delays (OpenSTA)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow clock_insertion.tcl]

read_liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
read_verilog [file join $root tests cases flow_taps.v]
link_design flow_taps

# ck rises 0.3 ns and falls 0.5 ns late at every register; clk reaches sample0 through
# near (0.2 to 0.4 ns) and other0 through far (0.9 ns).
create_clock -name ck -period 2 [get_ports ck]
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
create_clock -name idle -period 10
set_clock_latency -source -rise 0.3 [get_clocks ck]
set_clock_latency -source -fall 0.5 [get_clocks ck]
set_assigned_delay -cell -min -from near/A -to near/X 0.2
set_assigned_delay -cell -max -from near/A -to near/X 0.4
set_assigned_delay -cell -from far/A -to far/X 0.9

puts "tap = [clock_insertion [get_clocks ck]]"
puts "sample = [capture_insertion [get_clocks ck] [get_clocks clk]]"
foreach check {{clock_insertion [get_clocks idle]} {capture_insertion [get_clocks idle] [get_clocks clk]}} {
  if {[catch $check message]} { puts "refused = $message" }
}
