#!/usr/bin/env tclsh
# tclsh tests/offset_test.tcl
# Known-answer cases for tools/offset.tcl on tables from tests/cases/offset.

set bench offset
source [file join [file dirname [info script]] harness.tcl]

# POSITIVE OFFSET
# Searched to 2.4 mV at 1.8 V, thresholds 2.7 mV and 3.0 mV
set figures [run_case positive {-calibration 2.7 -normal 3.0 -shift 2.0 -injection 0.4 -hold 0.15 -code 5}]
expect positive $figures status 0 0
expect positive $figures residual_mv 0.55 0.65
expect positive $figures residual_signed_mv 0.55 0.65
expect positive $figures raw_mv 2.95 3.05
expect positive $figures mode_gap_mv 0.25 0.35
expect positive $figures scaling_mv 0.195 0.205
expect positive $figures shift_mv 1.995 2.005
expect positive $figures vref_hold_mv 0.145 0.155
expect positive $figures trim_code 5 5

# NEGATIVE OFFSET
# Searched to -3.3 mV at 1.4 V, thresholds -3.5 mV and -4.0 mV
set figures [run_case negative {-calibration -3.5 -normal -4.0 -shift -3.0 -injection -0.3
    -hold -0.12 -v_wake 1.4 -code -6}]
expect negative $figures status 0 0
expect negative $figures residual_mv 0.65 0.75
expect negative $figures residual_signed_mv -0.75 -0.65
expect negative $figures raw_mv -4.05 -3.95
expect negative $figures mode_gap_mv -0.55 -0.45
expect negative $figures scaling_mv 0.466 0.477
expect negative $figures shift_mv -3.005 -2.995
expect negative $figures vref_hold_mv -0.125 -0.115
expect negative $figures trim_code -6 -6

# LARGE RESIDUAL
set figures [run_case large {-calibration 1.0 -normal 1.2 -shift 3.5 -injection 0.4}]
expect large $figures residual_mv 2.65 2.75

# WORST HOLD, BOTH SIGNS AND BOTH ORDERS
foreach {name holds low high} {
    hold_negative_last {0.1 -0.3} -0.305 -0.295
    hold_negative_first {-0.3 0.1} -0.305 -0.295
    hold_positive_last {-0.1 0.3} 0.295 0.305
    hold_positive_first {0.3 -0.1} 0.295 0.305
} {
    set figures [run_case $name [list -hold $holds]]
    expect $name $figures vref_hold_mv $low $high
}

# RECOVERY AFTER THE CHANGE OF CONNECTION
# INN 0.5 mV low in the six firings before the normal search is not read.
set figures [run_case recovery {-recovery -0.5}]
expect recovery $figures status 0 0
expect recovery $figures vref_hold_mv 0.145 0.155

# REPEATED TIME POINT, AS NGSPICE WRITES AT BREAKPOINTS
set figures [run_case repeated {-repeat 1}]
expect repeated $figures status 0 0
expect repeated $figures residual_mv 0.55 0.65

# THRESHOLD FAR FROM THE REST POINT
# Rest at 2.4 mV: a threshold 10 mV above it still lies 15.5 mV inside the
# search's span, and one 15.8 mV above it only 9.7 mV, less than the 10 mV the
# script asks for.
set figures [run_case far {-normal 12.4}]
expect far $figures status 0 0
expect far $figures raw_mv 12.35 12.45
expect far $figures residual_mv 9.95 10.05
expect far $figures residual_signed_mv 9.95 10.05
set figures [run_case far_below {-normal -7.6}]
expect far_below $figures status 0 0
expect far_below $figures residual_signed_mv -10.05 -9.95
set figures [run_case beyond {-normal 18.2}]
expect beyond $figures status 1 1

# BAD INPUT
# misled: one decision of the normal search is turned the wrong way, so the
# search ends beside the false flip, and one of the two trials after the
# search reads against it.
foreach {name options} {
    no_ready {-ready no}
    never {-never 1}
    short_span {-span 8.0}
    coarse {-span 102.4}
    misled {-flip 5}
    misled_late {-flip 9}
    short_pause {-pause 2.0}
    unsettled {-unsettled 1}
    garbled {-garble 1}
    backwards {-backwards 1}
    early_firing {-tight 85.0}
} {
    set figures [run_case $name $options]
    expect $name $figures status 1 1
    expect $name $figures residual_mv absent absent
}
expect_missing_fails

puts "offset measurement: $cases checks, $failures failures"
exit [expr {$failures > 0}]
