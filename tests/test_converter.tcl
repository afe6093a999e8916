# tone and two-tone settings from signoff's --at

source [file join $root scripts converter.tcl]

# Tone settings with SIGNOFF_CYCLES and SIGNOFF_DBFS set as given ({} leaves one unset)
proc tone_settings_at {cycles dbfs} {
    global env
    foreach {name value} [list SIGNOFF_CYCLES $cycles SIGNOFF_DBFS $dbfs] {
        if {$value eq {}} { unset -nocomplain env($name) } else { set env($name) $value }
    }
    set status [catch {converter::tone_settings} result]
    unset -nocomplain env(SIGNOFF_CYCLES) env(SIGNOFF_DBFS)
    if {$status} { error $result }
    return $result
}

check tone_settings_default_is_the_row {
    lassign [tone_settings_at {} {}] cycles fraction
    expect {$cycles == 3} "cycles $cycles"
    expect {$fraction == 0.5} "fraction $fraction"
}

check tone_settings_from_at {
    # signoff passes --at values as reals (15.0, -1.0). -1 dBFS is 0.8913 of half scale,
    # where a power ratio would give 0.7943.
    lassign [tone_settings_at 15.0 -1.0] cycles fraction
    expect {$cycles == 15} "cycles $cycles"
    expect {[near $fraction 0.891251 1e-6]} "fraction $fraction"
    lassign [tone_settings_at 7 {}] cycles fraction
    expect {$cycles == 7 && $fraction == 0.5} "cycles $cycles, fraction $fraction"
}

check tone_settings_reject_garbled {
    expect_error {tone_settings_at abc {}} "*not a whole number*"
    expect_error {tone_settings_at 3.5 {}} "*not a whole number*"
    expect_error {tone_settings_at 0 {}} "*not a whole number*"
    expect_error {tone_settings_at {} x} "*not a level*"
    expect_error {tone_settings_at {} 2} "*not a level*"
}

# Mode and level with SIGNOFF_SLOW and SIGNOFF_DBFS set as given ({} leaves one unset)
proc mode_level_at {slow dbfs default} {
    global env
    foreach {name value} [list SIGNOFF_SLOW $slow SIGNOFF_DBFS $dbfs] {
        if {$value eq {}} { unset -nocomplain env($name) } else { set env($name) $value }
    }
    set status [catch {list [converter::slow] [converter::level $default]} result]
    unset -nocomplain env(SIGNOFF_SLOW) env(SIGNOFF_DBFS)
    if {$status} { error $result }
    return $result
}

check twotone_settings_default_is_the_row {
    # twotone_tt runs with neither set: fast mode at -3 dBFS.
    lassign [mode_level_at {} {} -3] slow dbfs
    expect {$slow == 0 && $dbfs == -3} "slow $slow, dbfs $dbfs"
}

check twotone_settings_from_at {
    lassign [mode_level_at 1.0 -1.0 -3] slow dbfs
    expect {$slow == 1 && $dbfs == -1} "slow $slow, dbfs $dbfs"
    lassign [mode_level_at 0 {} -3] slow dbfs
    expect {$slow == 0 && $dbfs == -3} "slow $slow, dbfs $dbfs"
}

check twotone_settings_reject_garbled {
    expect_error {mode_level_at 2 {} -3} "*neither 0 nor 1*"
    expect_error {mode_level_at 0.5 {} -3} "*neither 0 nor 1*"
    expect_error {mode_level_at yes {} -3} "*neither 0 nor 1*"
    expect_error {mode_level_at {} NaN -3} "*not a level*"
    expect_error {mode_level_at {} -Inf -3} "*not a level*"
    expect_error {mode_level_at {} 0.5 -3} "*not a level*"
}
