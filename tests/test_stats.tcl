# stats

check stats_mean_and_deviation {
    expect {[stats::mean {1 2 3 6}] == 3.0} "mean"
    # The worst is found wherever it stands.
    expect {[stats::largest_deviation {1 2 9}] == 5.0} "deviation, worst last"
    expect {[stats::largest_deviation {9 2 1}] == 5.0} "deviation, worst first"
    expect {[stats::largest_deviation {4 10 4 4}] == 4.5} "deviation above the mean"
    expect {[stats::largest_deviation {6 0 6 6}] == 4.5} "deviation below the mean"
}

check stats_increasing {
    expect {[stats::strictly_increasing {1 2 3}] == 1} "rising"
    expect {[stats::strictly_increasing {1 3 2}] == 0} "falling at the end"
    expect {[stats::strictly_increasing {2 1 3}] == 0} "falling at the start"
    expect {[stats::strictly_increasing {1 1 3}] == 0} "flat"
}

check stats_settling {
    expect {[stats::settling_index {0 0 50 47 52 50 51 50} 50 2] == 4} "late settle"
    expect {[stats::settling_index {50 51 49 50} 50 2] == 0} "settled throughout"
    expect {[stats::settling_index {50 51 49 40} 50 2] == -1} "last outside"
}

check stats_rejects_bad_input {
    expect_error {stats::mean {}} "*empty*"
    expect_error {stats::mean {1 x 3}} "*not a number*"
}
