# Sign-off timing of the routed logic at one Liberty corner (OpenSTA)

source [file join [file dirname [file normalize [info script]]] clock_insertion.tcl]

foreach name {LIBERTY NETLIST SPEF SDC TAP_PERIOD_NS REPORTS} {
  if {![info exists ::env($name)]} { error "signoff_sta: $name is not set" }
}

proc full_names {objects} {
  set names {}
  foreach object $objects { dict set names [get_full_name $object] 1 }
  return $names
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design nave_tally_logic
read_spef $::env(SPEF)

# The SDC sets its port budgets against the built tree, as the flow does after CTS.
set ::clock_tree_built 1
read_sdc $::env(SDC)

set tap_clocks {}
for {set k 0} {$k < 11} {incr k} { lappend tap_clocks [get_clocks ck$k] }

# Power
if {[info exists ::env(POWER)]} {
  # Inputs are held while the converter runs. Each counter counts at the tap frequency f
  # given by TAP_PERIOD_NS, so Gray bit i toggles at f / 2^(i+1) (bit 5 at f / 32), and we
  # take its increment logic to toggle at f / 2. Every other data net is taken to toggle
  # 0.2 times per clk period, and clock nets switch with their clocks.
  set tap_frequency [expr {1.0 / $::env(TAP_PERIOD_NS)}]
  set clk_frequency [expr {1.0 / [get_property [get_clocks clk] period]}]
  set_power_activity -pins [get_pins -hierarchical -filter "direction == output" *] \
    -density [expr {0.2 * $clk_frequency}]
  set_power_activity -input_ports [all_inputs -no_clocks] -density 0

  foreach clock $tap_clocks {
    set outputs [all_registers -clock $clock -output_pins]
    set registers [full_names [all_registers -clock $clock -cells]]
    set downstream [full_names [get_fanout -from $outputs -only_cells -flat]]
    foreach cell [get_fanin -to [all_registers -clock $clock -data_pins] -only_cells -flat] {
      set name [get_full_name $cell]
      if {[dict exists $downstream $name] && ![dict exists $registers $name]} {
        set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
          -density [expr {$tap_frequency / 2}]
      }
    }
    # The odd-count flag toggles on every edge, the step flags about every second
    # edge and the lowest-bit flags with bits 5 to 1.
    foreach pin $outputs {
      set name [get_full_name $pin]
      if {[regexp {count\[(\d)\]} $name -> bit]} {
        set density [expr {$tap_frequency / 2 ** min($bit + 1, 5)}]
      } elseif {[regexp {\.odd\$} $name]} {
        set density $tap_frequency
      } elseif {[regexp {\.step_(one|high)\$} $name]} {
        set density [expr {$tap_frequency / 2}]
      } elseif {[regexp {\.lowest\[\d\]\$} $name]} {
        set density [expr {$tap_frequency / 4}]
      } else {
        error "$name is no counter register"
      }
      set_power_activity -pins $pin -density $density
    }
  }

  report_power -digits 6 > [file join $::env(REPORTS) power.rpt]
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  if {abs($internal + $switching + $leakage - $total) > 1e-3 * $total || $total <= 0} {
    error "power totals do not add up: $internal + $switching + $leakage against $total"
  }
  puts "power_mw = [format %.4f [expr {$total * 1e3}]]"
  exit
}

# Slack
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 \
  > [file join $::env(REPORTS) setup.rpt]
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 \
  > [file join $::env(REPORTS) hold.rpt]
report_clock_latency -digits 3 > [file join $::env(REPORTS) clock_latency.rpt]
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"

# Insertion delays
# Every tap clocks two counters of 13 flip-flops, and the sample register takes the 132 count bits.
foreach clock $tap_clocks {
  lassign [clock_insertion $clock] delay count
  if {$count != 26} { error "[get_full_name $clock] clocks $count registers, not 26" }
  puts "tap_latency_[string range [get_full_name $clock] 2 end] = [format %.4f $delay]"
}
lassign [capture_insertion $tap_clocks [get_clocks clk]] delay count
if {$count != 132} { error "the tap counts reach $count registers of clk, not 132" }
puts "sample_latency = [format %.4f $delay]"
