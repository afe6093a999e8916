# Clock insertion delays from propagated arrivals (OpenSTA)

# Each pin's midpoint of early and late arrival at its active edge, less the time of
# that edge at the clock source. Returns the mean and the number of pins.
proc edge_insertion {pins edge clock} {
  set offset [expr {$edge eq "fall" ? [get_property $clock period] / 2.0 : 0.0}]
  set total 0.0
  set count 0
  foreach pin $pins {
    set early [get_property $pin arrival_min_$edge]
    set late [get_property $pin arrival_max_$edge]
    if {![string is double -strict $early] || ![string is double -strict $late] || abs($late) > 1e6} {
      error "no $edge arrival of [get_full_name $clock] at [get_full_name $pin]"
    }
    set total [expr {$total + ($early + $late) / 2.0 - $offset}]
    incr count
  }
  return [list $total $count]
}

# Insertion delay of a clock whose registers use either edge
proc clock_insertion {clock} {
  # Arrivals are read only after a full timing update, which reading them first would crash.
  worst_slack -max
  lassign [edge_insertion [all_registers -rise_clock $clock -clock_pins] rise $clock] rising rising_count
  lassign [edge_insertion [all_registers -fall_clock $clock -clock_pins] fall $clock] falling falling_count
  set count [expr {$rising_count + $falling_count}]
  if {!$count} { error "[get_full_name $clock] reaches no register" }
  return [list [expr {($rising + $falling) / $count}] $count]
}

# Insertion delay of clock at the registers that capture data launched by sources
proc capture_insertion {sources clock} {
  worst_slack -max
  set launch {}
  foreach source $sources { lappend launch {*}[all_registers -clock $source -output_pins] }
  # get_fanout crashes on an empty list.
  if {![llength $launch]} { error "no register launches data on [llength $sources] clocks" }
  set reached {}
  foreach pin [get_fanout -from $launch -endpoints_only -flat] {
    dict set reached [get_full_name [get_cells -of_objects $pin]] 1
  }
  set pins {}
  foreach pin [all_registers -rise_clock $clock -clock_pins] {
    if {[dict exists $reached [get_full_name [get_cells -of_objects $pin]]]} { lappend pins $pin }
  }
  lassign [edge_insertion $pins rise $clock] total count
  if {!$count} { error "no register of [get_full_name $clock] captures data from [llength $sources] clocks" }
  return [list [expr {$total / $count}] $count]
}
