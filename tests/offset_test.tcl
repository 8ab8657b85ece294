#!/usr/bin/env tclsh
# tclsh tests/offset_test.tcl
# Known-answer cases for tools/offset.tcl on tables from tests/cases/offset.

set bench offset
source [file join [file dirname [info script]] harness.tcl]

# POSITIVE OFFSET
set figures [run_case positive {-offset 3.0 -shift 2.5 -code 5}]
expect positive $figures status 0 0
expect positive $figures residual_mv 0.38 0.62
expect positive $figures raw_mv 2.88 3.12
expect positive $figures trim_code 5 5

# NEGATIVE OFFSET
set figures [run_case negative {-offset -3.0 -shift -2.0 -code -4}]
expect negative $figures residual_mv 0.88 1.12
expect negative $figures raw_mv -3.12 -2.88
expect negative $figures trim_code -4 -4

# LARGE RESIDUAL
set figures [run_case large {-offset 1.0 -shift 4.5 -code 9}]
expect large $figures residual_mv 3.38 3.62

# REPEATED TIME POINT, AS NGSPICE WRITES AT BREAKPOINTS
set figures [run_case repeated {-repeat 1}]
expect repeated $figures status 0 0
expect repeated $figures residual_mv 0.38 0.62

# BAD INPUT
foreach {name options} {no_ready {-ready no} start_low {-start_low 1} garbled {-garble 1} backwards {-backwards 1}} {
    set figures [run_case $name $options]
    expect $name $figures status 1 1
}
expect_missing_fails

puts "offset measurement: $cases checks, $failures failures"
exit [expr {$failures > 0}]
