# band tables

# A signoff --out folder with one run folder for each {folder case} pair, where case
# is a log in tests/cases or {} for a run that left no log
proc band_out {name runs bench} {
    global root cases
    set out [file join $root build tests band $name]
    file delete -force $out
    foreach {folder case} $runs {
        set place [file join $out spec $bench $folder]
        file mkdir $place
        if {$case ne {}} { file copy [file join $cases $case] [file join $place command.log] }
    }
    return $out
}

# Status, table lines and printed lines of scripts/band.tcl
proc band_table {bench out args} {
    global root
    set table [file join $out table.txt]
    set status [catch {exec tclsh [file join $root scripts band.tcl] $bench $out $table {*}$args} output]
    set lines {}
    if {[file exists $table]} {
        set stream [open $table r]
        set lines [split [string trim [read $stream]] \n]
        close $stream
    }
    return [list $status $lines $output]
}

proc band_rows {lines} {
    return [lsearch -all -inline -not -glob $lines #*]
}

proc band_worst {lines} {
    set worst {}
    foreach line [lsearch -all -inline -glob $lines {# worst *}] { lappend worst [string range $line 2 end] }
    return $worst
}

check band_tone_table {
    # The higher tone's run comes first by name and last in the table.
    set out [band_out tone {tt_cycles_15.0_dbfs_-1.0 band_tone_high.log tt_cycles_3.0_dbfs_-1.0 band_tone_low.log} tone]
    lassign [band_table tone $out tt] status lines output
    expect {$status == 0} "status $status: $output"
    set rows [band_rows $lines]
    expect {[llength $rows] == 2} "rows $rows"
    lassign [lindex $rows 0] frequency level rate sndr sfdr sndr_raw sfdr_raw corner run
    expect {$frequency == 1.171875 && $level == -1 && $rate == 100} "first row [lindex $rows 0]"
    expect {$sndr == 51.330 && $sfdr == 61.502 && $sndr_raw == 31.204 && $sfdr_raw == 31.876} "first row [lindex $rows 0]"
    expect {$corner eq "tt" && [file tail $run] eq "tt_cycles_3.0_dbfs_-1.0"} "first row [lindex $rows 0]"
    lassign [lindex $rows 1] frequency level rate sndr sfdr
    expect {$frequency == 5.859375 && $sndr == 40.644 && $sfdr == 44.018} "second row [lindex $rows 1]"
    set worst [band_worst $lines]
    expect {$worst eq [list "worst sndr_db at -1.000 dBFS and 100.000 MS/s: 40.644 (tt, tt_cycles_15.0_dbfs_-1.0)"]} "worst $worst"
    expect {[string match "*worst sndr_db at -1.000 dBFS and 100.000 MS/s: 40.644 (tt,*" $output]} "output $output"
}

check band_worst_in_both_orders {
    # Corners keep the order of the command line, so the lower SNDR is the last row
    # in the first table and the first row in the second.
    set out [band_out last {tt_cycles_3.0_dbfs_-1.0 band_tone_low.log slow_cold_cycles_3.0_dbfs_-1.0 band_tone_high.log} tone]
    lassign [band_table tone $out tt slow_cold] status lines output
    expect {$status == 0} "status $status: $output"
    set rows [band_rows $lines]
    expect {[lindex $rows 0 end-1] eq "tt" && [lindex $rows 1 end-1] eq "slow_cold"} "rows $rows"
    set worst [band_worst $lines]
    expect {[llength $worst] == 1 && [string match "*: 40.644 (slow_cold, slow_cold_cycles_3.0_dbfs_-1.0)" [lindex $worst 0]]} "worst $worst"

    set out [band_out first {tt_cycles_3.0_dbfs_-1.0 band_tone_high.log slow_cold_cycles_3.0_dbfs_-1.0 band_tone_low.log} tone]
    lassign [band_table tone $out tt slow_cold] status lines output
    expect {$status == 0} "status $status: $output"
    set worst [band_worst $lines]
    expect {[llength $worst] == 1 && [string match "*: 40.644 (tt, tt_cycles_3.0_dbfs_-1.0)" [lindex $worst 0]]} "worst $worst"
}

check band_twotone_corners {
    # The fast_hot run comes first by name and last in the table.
    set out [band_out twotone {fast_hot band_twotone.log slow_cold band_twotone.log} twotone]
    lassign [band_table twotone $out slow_cold fast_hot] status lines output
    expect {$status == 0} "status $status: $output"
    set rows [band_rows $lines]
    expect {[lindex $rows 0 end-1] eq "slow_cold" && [lindex $rows 1 end-1] eq "fast_hot"} "rows $rows"
    lassign [lindex $rows 0] first second level rate sndr sfdr im2 im3
    expect {$first == 5.078125 && $second == 5.859375 && $level == -3 && $rate == 100} "first row [lindex $rows 0]"
    expect {$sndr == 37.912 && $sfdr == 36.455 && $im2 == -36.455 && $im3 == -52.208} "first row [lindex $rows 0]"
    # equal SNDR at both corners: the first row stands
    set worst [band_worst $lines]
    expect {[llength $worst] == 1 && [string match "*: 37.912 (slow_cold, slow_cold)" [lindex $worst 0]]} "worst $worst"
}

check band_twotone_levels_and_modes {
    # One worst for each level and rate, rows by level and rate within a corner
    set runs {
        tt_dbfs_-3.0 band_twotone.log
        tt_dbfs_-1.0 band_twotone_full.log
        tt_dbfs_-3.0_slow_1.0 band_twotone_slow.log
    }
    set out [band_out modes $runs twotone]
    lassign [band_table twotone $out tt] status lines output
    expect {$status == 0} "status $status: $output"
    set rows [band_rows $lines]
    set order {}
    foreach row $rows { lappend order [file tail [lindex $row end]] }
    expect {$order eq {tt_dbfs_-3.0_slow_1.0 tt_dbfs_-3.0 tt_dbfs_-1.0}} "order $order"
    lassign [lindex $rows 0] first second level rate
    expect {$first == 1.171875 && $second == 1.5625 && $level == -3 && $rate == 25} "slow row [lindex $rows 0]"
    set worst [band_worst $lines]
    expect {[llength $worst] == 3} "worst $worst"
    expect {[string match "worst sndr_db at -3.000 dBFS and 25.000 MS/s: 42.811 (tt, tt_dbfs_-3.0_slow_1.0)" [lindex $worst 0]]} "worst $worst"
    expect {[string match "worst sndr_db at -3.000 dBFS and 100.000 MS/s: 37.912 (tt, tt_dbfs_-3.0)" [lindex $worst 1]]} "worst $worst"
    expect {[string match "worst sndr_db at -1.000 dBFS and 100.000 MS/s: 40.972 (tt, tt_dbfs_-1.0)" [lindex $worst 2]]} "worst $worst"
}

check band_rejects_missing_and_garbled {
    set out [band_out garbled {tt_cycles_3.0_dbfs_-1.0 band_tone_low.log tt_cycles_15.0_dbfs_-1.0 band_tone_garbled.log} tone]
    lassign [band_table tone $out tt] status lines
    expect {$status != 0} "garbled run passed"
    expect {[llength [lsearch -all -glob $lines {# failed: tt_cycles_15.0*rate_msps, sndr_db, sfdr_db*}]] == 1} "table $lines"
    expect {[llength [band_rows $lines]] == 1} "table $lines"

    # a log of the other bench lacks this one's figures
    set out [band_out other {tt band_tone_low.log} twotone]
    lassign [band_table twotone $out tt] status lines
    expect {$status != 0 && [lsearch -glob $lines {# failed: tt printed no number for first_mhz*}] >= 0} "status $status, table $lines"

    set out [band_out missing {tt_cycles_3.0_dbfs_-1.0 {}} tone]
    lassign [band_table tone $out tt] status lines
    expect {$status != 0 && [lsearch -glob $lines {*no command.log*}] >= 0} "status $status, table $lines"

    set out [band_out corner {slow_cold band_twotone.log} twotone]
    lassign [band_table twotone $out slow_cold fast_hot] status lines
    expect {$status != 0 && [lsearch -glob $lines {*no run of twotone at fast_hot*}] >= 0} "status $status, table $lines"

    set out [band_out stranger {ss_dbfs_-1.0 band_twotone.log tt band_twotone.log} twotone]
    lassign [band_table twotone $out tt] status lines
    expect {$status != 0 && [lsearch -glob $lines {*ss_dbfs_-1.0 is at none of the corners tt*}] >= 0} "status $status, table $lines"

    set out [band_out empty {} tone]
    lassign [band_table tone $out tt] status lines
    expect {$status != 0} "empty folder passed"
}
