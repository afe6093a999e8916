# NAVE-TALLY logic through the stock ORFS flow, then sign-off timing one corner at a time

namespace eval flow {
  variable root [file dirname [file dirname [file normalize [info script]]]]

  # Liberty corners: figure suffix, Liberty, tap_clock.txt row, what is judged there
  variable corners {
    ss      ss_n40C_1v60 slow_cold {setup hold latency}
    tt      tt_025C_1v80 tt        {setup hold latency power}
    ff      ff_100C_1v95 fast_hot  {setup hold latency}
    ff_cold ff_n40C_1v95 fast_hot  {hold}
  }

  # Power is taken with the tap clocks at the ring's highest frequency at tt, its shortest
  # tap period at full scale + 5 % (ring testbench at tt).
  variable ring_period_tt 2.72
}

# Tap-clock periods by corner name
proc flow::tap_periods {file} {
  if {![file readable $file]} { error "no tap-clock file $file" }
  set stream [open $file r]
  set text [read $stream]
  close $stream
  set periods {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {![regexp {^(\w+)\s+(\S+)$} $line -> corner period]
        || ![string is double -strict $period] || $period <= 0} {
      error "cannot read tap-clock line '$line' in $file"
    }
    dict set periods $corner $period
  }
  foreach corner {tt slow_cold fast_hot} {
    if {![dict exists $periods $corner]} { error "$file has no period for $corner" }
  }
  return $periods
}

# Figures printed as 'name = number', each line of the output that looks like one
proc flow::figures {text} {
  set values {}
  foreach line [split $text \n] {
    if {![regexp {^(\w+) = (.*)$} $line -> name value]} continue
    if {![string is double -strict $value] || abs($value) > 1e6} {
      error "cannot read figure '$line'"
    }
    dict set values $name $value
  }
  return $values
}

proc flow::figure {values name} {
  if {![dict exists $values $name]} { error "figure $name is missing" }
  return [dict get $values $name]
}

proc flow::worst {values} {
  if {![llength $values]} { error "no value to take the worst of" }
  return [tcl::mathfunc::min {*}$values]
}

# Routing violations left by the last detailed route, from its metrics
proc flow::route_drc {file} {
  if {![file readable $file]} { error "no detailed-route metrics $file" }
  set stream [open $file r]
  set text [read $stream]
  close $stream
  if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $text -> count]} {
    error "no routing violation count in $file"
  }
  return $count
}

# Runs a tool with its output in log, which is shown in part when it fails
proc flow::run {log args} {
  if {[catch {exec {*}$args > $log 2>@1}]} {
    set stream [open $log r]
    set lines [split [read $stream] \n]
    close $stream
    puts stderr [join [lrange $lines end-30 end] \n]
    error "[file tail [lindex $args 0]] failed, see $log"
  }
  set stream [open $log r]
  set text [read $stream]
  close $stream
  return $text
}

proc flow::source_version {} {
  variable root
  if {[catch {exec git -C $root describe --always --dirty} version]} { return "an unknown commit" }
  return "commit $version"
}

proc flow::write_latencies {file run latencies} {
  set stream [open $file w]
  puts $stream "# Written by flow/flow.tcl from the run in $run ([source_version])"
  puts $stream "# Insertion delay of tap clocks ck0 to ck10 less that of clk at the sample register, ns"
  foreach corner {tt slow_cold fast_hot} {
    puts $stream "$corner [join [dict get $latencies $corner] { }]"
  }
  close $stream
}

# Largest change of a tap offset against a committed latency file, ps
proc flow::latency_change {file latencies} {
  if {![file readable $file]} { error "no committed latency file $file" }
  set stream [open $file r]
  set text [read $stream]
  close $stream
  set change 0.0
  set found {}
  foreach line [split $text \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set corner [lindex $line 0]
    set offsets [lrange $line 1 end]
    if {![dict exists $latencies $corner] || [llength $offsets] != 11} {
      error "cannot read latency line '$line' in $file"
    }
    foreach old $offsets new [dict get $latencies $corner] {
      if {![string is double -strict $old]} { error "cannot read latency line '$line' in $file" }
      set change [expr {max($change, abs($new - $old) * 1e3)}]
    }
    lappend found $corner
  }
  foreach corner [dict keys $latencies] {
    if {$corner ni $found} { error "$file has no line for $corner" }
  }
  return [format %.1f $change]
}

proc flow::main {} {
  variable root
  variable corners
  variable ring_period_tt

  foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { error "$name is not set" }
  }
  set liberty_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
  set run [file join $root build flow]
  if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} { set run $::env(SIGNOFF_DIR) }
  set run [file normalize $run]
  set periods [tap_periods [file join $root flow tap_clock.txt]]

  # Stock flow
  file mkdir $run
  foreach folder {logs objects reports results signoff} { file delete -force [file join $run $folder] }
  file mkdir [file join $run signoff]
  run [file join $run flow.log] make -C $run -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$run finish
  set results [file join $run results sky130hd nave_tally base]
  foreach file {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $file]]} { error "the flow wrote no $file" }
  }

  # Routed layout
  set netlist [file join $run signoff nave_tally_logic.v]
  set ::env(ROUTED_ODB) [file join $results 6_final.odb]
  set ::env(SIGNOFF_NETLIST) $netlist
  set routed [figures [run [file join $run signoff routed.log] openroad -no_splash -exit \
    [file join $root flow routed.tcl]]]
  set drc [route_drc [file join $run logs sky130hd nave_tally base 5_2_route.json]]
  set figures [dict create route_violations [expr {$drc + [figure $routed antenna_violations]}]]

  # Sign-off timing
  set ::env(NETLIST) $netlist
  set ::env(SPEF) [file join $results 6_final.spef]
  set ::env(SDC) [file join $root flow nave_tally_logic.sdc]
  set setup {}
  set hold {}
  set latencies {}
  foreach {suffix liberty corner judged} $corners {
    set ::env(LIBERTY) [file join $liberty_dir sky130_fd_sc_hd__$liberty.lib]
    set ::env(TAP_PERIOD_NS) [dict get $periods $corner]
    set ::env(REPORTS) [file join $run signoff $liberty]
    file mkdir $::env(REPORTS)
    set values [figures [run [file join $::env(REPORTS) sta.log] sta -no_splash -exit \
      [file join $root flow signoff_sta.tcl]]]
    if {"setup" in $judged} {
      dict set figures setup_slack_${suffix}_ns [figure $values setup_slack]
      lappend setup [figure $values setup_slack]
    }
    dict set figures hold_slack_${suffix}_ns [figure $values hold_slack]
    lappend hold [figure $values hold_slack]
    if {"latency" in $judged} {
      set sample [figure $values sample_latency]
      dict set figures sample_latency_${corner}_ns $sample
      set offsets {}
      for {set k 0} {$k < 11} {incr k} {
        set delay [figure $values tap_latency_$k]
        dict set figures tap_latency_${corner}_ns_$k $delay
        lappend offsets [format %.4f [expr {$delay - $sample}]]
      }
      dict set latencies $corner $offsets
    }
    if {"power" in $judged} {
      set ::env(TAP_PERIOD_NS) $ring_period_tt
      set ::env(POWER) 1
      set values [figures [run [file join $::env(REPORTS) power.log] sta -no_splash -exit \
        [file join $root flow signoff_sta.tcl]]]
      unset ::env(POWER)
      dict set figures power_mw [figure $values power_mw]
    }
  }
  dict set figures setup_slack_ns [worst $setup]
  dict set figures hold_slack_ns [worst $hold]
  dict set figures area_um2 [figure $routed area_um2]
  dict set figures cell_count [figure $routed cell_count]

  # The model reads the committed latencies, so a run writes its own beside its
  # reports and prints how far they have moved. make flow commits them.
  set shown [expr {[string first $root/ $run/] == 0 ? [string range $run [string length $root/] end] : $run}]
  write_latencies [file join $run tap_latency.txt] $shown $latencies
  dict set figures tap_latency_change_ps [latency_change [file join $root flow tap_latency.txt] $latencies]

  foreach name {route_violations setup_slack_ns hold_slack_ns area_um2 cell_count power_mw} {
    puts "$name = [dict get $figures $name]"
    dict unset figures $name
  }
  dict for {name value} $figures { puts "$name = $value" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch flow::main message]} {
    puts stderr "flow: $message"
    exit 1
  }
}
