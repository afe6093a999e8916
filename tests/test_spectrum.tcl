# spectrum

check spectrum_known_sndr {
    # A -40 dBc second tone at bin 6 leaves SNDR and SFDR at exactly 40 dB.
    set result [spectrum::analyse [tone 256 3 20.0 {6 0.2}] 100e6 1.171875e6 6.25e6]
    expect {[near [dict get $result sndr_db] 40.0 0.01]} "sndr [dict get $result sndr_db]"
    expect {[near [dict get $result sfdr_db] 40.0 0.01]} "sfdr [dict get $result sfdr_db]"
    expect {[near [dict get $result amplitude] 20.0 0.01]} "amplitude [dict get $result amplitude]"
    expect {[dict get $result band_bin] == 16} "band bin [dict get $result band_bin]"
}

check spectrum_sums_noise_and_picks_largest_spur {
    # Spurs of 0.2 and 0.1 sum to 0.05 in power, and SFDR follows the larger, in either order.
    foreach spurs {{6 0.2 9 0.1} {6 0.1 9 0.2}} {
        set result [spectrum::analyse [tone 256 3 20.0 $spurs] 100e6 1.171875e6 6.25e6]
        expect {[near [dict get $result sndr_db] [expr {10 * log10(200.0 / 0.025)}] 0.01]} "sndr [dict get $result sndr_db] for $spurs"
        expect {[near [dict get $result sfdr_db] 40.0 0.01]} "sfdr [dict get $result sfdr_db] for $spurs"
    }
}

check spectrum_ignores_out_of_band {
    set result [spectrum::analyse [tone 256 3 20.0 {60 5.0 6 0.02}] 100e6 1.171875e6 6.25e6]
    expect {[near [dict get $result sndr_db] 60.0 0.01]} "sndr [dict get $result sndr_db]"
}

check spectrum_rejects_bad_records {
    expect_error {spectrum::analyse [tone 200 3 20.0] 100e6 1.5e6 6.25e6} "*power of two*"
    expect_error {spectrum::analyse [tone 256 3 20.0] 100e6 1.2e6 6.25e6} "*not on a bin*"
    expect_error {spectrum::analyse [tone 256 3 20.0] 100e6 9.765625e6 6.25e6} "*outside the band*"
    expect_error {spectrum::analyse [lreplace [tone 256 3 20.0] 5 5 abc] 100e6 1.171875e6 6.25e6} "*not a number*"
}

# two tones

check twotone_known_answer {
    # Equal tones at bins 13 and 15 over 256 samples, IM2 at bin 2 40 dB down, IM3 at
    # bin 11 46.02 dB down, and 2 f2 - f1 at bin 17 outside the band.
    set codes [tone 256 13 20.0 {15 20.0 2 0.2 11 0.1 17 2.0}]
    set result [spectrum::twotone $codes 100e6 5.078125e6 5.859375e6 6.25e6]
    expect {[near [dict get $result sndr_db] [expr {10 * log10(800.0 / 0.05)}] 0.01]} "sndr [dict get $result sndr_db]"
    expect {[near [dict get $result sfdr_db] 40.0 0.01]} "sfdr [dict get $result sfdr_db]"
    expect {[near [dict get $result im2_dbc] -40.0 0.01]} "im2 [dict get $result im2_dbc]"
    expect {[near [dict get $result im3_dbc] -46.021 0.01]} "im3 [dict get $result im3_dbc]"
    expect {[dict get $result im2_bin] == 2 && [dict get $result im3_bin] == 11} "product bins [dict get $result im2_bin] [dict get $result im3_bin]"
}

check twotone_unequal_tones_in_either_order {
    # Tones of 20 and 10 give a mean tone power of 250, so an IM2 of 0.5 is -30 dBc
    # and the bin-11 product of 0.1 is -43.98 dBc. Naming the tones the other way round
    # changes nothing.
    set codes [tone 256 13 20.0 {15 10.0 2 0.5 11 0.1}]
    foreach pair {{5.078125e6 5.859375e6} {5.859375e6 5.078125e6}} {
        set result [spectrum::twotone $codes 100e6 {*}$pair 6.25e6]
        expect {[near [dict get $result sndr_db] [expr {10 * log10(500.0 / 0.26)}] 0.01]} "sndr [dict get $result sndr_db] for $pair"
        expect {[near [dict get $result im2_dbc] -30.0 0.01]} "im2 [dict get $result im2_dbc] for $pair"
        expect {[near [dict get $result im3_dbc] [expr {10 * log10(0.01 / 250.0)}] 0.01]} "im3 [dict get $result im3_dbc] for $pair"
        lassign [dict get $result amplitudes] low high
        expect {[near $low 20.0 0.01] && [near $high 10.0 0.01]} "amplitudes $low $high for $pair"
    }
}

check twotone_picks_larger_products {
    # Tones at bins 5 and 7 put both third-order products in the band (bins 3 and 9).
    # IM3 and SFDR follow the larger product whichever bin and order holds it.
    foreach {spurs im2 im3 im3_bin sfdr} {
        {2 0.1 3 0.2 9 0.05} -46.021 -40.0 3 40.0
        {2 0.4 3 0.05 9 0.2} -33.979 -40.0 9 33.979
    } {
        set result [spectrum::twotone [tone 256 5 20.0 [list 7 20.0 {*}$spurs]] 100e6 1.953125e6 2.734375e6 6.25e6]
        expect {[near [dict get $result im2_dbc] $im2 0.01]} "im2 [dict get $result im2_dbc] for $spurs"
        expect {[near [dict get $result im3_dbc] $im3 0.01]} "im3 [dict get $result im3_dbc] for $spurs"
        expect {[dict get $result im3_bin] == $im3_bin} "im3 bin [dict get $result im3_bin] for $spurs"
        expect {[near [dict get $result sfdr_db] $sfdr 0.01]} "sfdr [dict get $result sfdr_db] for $spurs"
    }
}

check twotone_rejects_bad_records {
    set codes [tone 256 13 20.0 {15 20.0}]
    expect_error {spectrum::twotone {} 100e6 5.078125e6 5.859375e6 6.25e6} "*power of two*"
    expect_error {spectrum::twotone [lrange $codes 0 199] 100e6 5.078125e6 5.859375e6 6.25e6} "*power of two*"
    expect_error {spectrum::twotone [lreplace $codes 9 9 x] 100e6 5.078125e6 5.859375e6 6.25e6} "*not a number*"
    expect_error {spectrum::twotone $codes 100e6 5.1e6 5.859375e6 6.25e6} "*not on a bin*"
    expect_error {spectrum::twotone $codes 100e6 5.078125e6 {} 6.25e6} "*not a number*"
    expect_error {spectrum::twotone $codes 100e6 5.078125e6 7.03125e6 6.25e6} "*outside the band*"
    expect_error {spectrum::twotone $codes 100e6 5.078125e6 5.078125e6 6.25e6} "*both tones*"
    expect_error {spectrum::twotone [tone 256 4 20.0 {8 20.0}] 100e6 1.5625e6 3.125e6 6.25e6} "*falls on a tone*"
}
