#!/usr/bin/env tclsh
# tclsh tests/biasstart_test.tcl
# Known-answer cases for tools/biasstart.tcl on tables from tests/cases/biasstart.

set bench biasstart
source [file join [file dirname [info script]] harness.tcl]

# SETTLING FROM THE END OF THE RAMP
# 0.98 V of error decays with 3 us from 2 us to 2 mV at 2 + 3 ln 490 = 20.58 us.
set figures [run_case typical {-ramp 1.0 -on 2.0 -tau 3.0}]
expect typical $figures status 0 0
expect typical $figures settle_us 19.58 19.64
expect typical $figures drop30_mv 999.9 1000.0

# SETTLING FROM PD FALLING AFTER THE RAMP
set figures [run_case pd_release {-ramp 1.0 -pd_fall 5.0 -on 5.5 -tau 3.0}]
expect pd_release $figures settle_us 19.08 19.14

# SETTLED BEFORE A SLOW RAMP ENDS
set figures [run_case slow_ramp {-ramp 100.0 -on 2.0 -tau 3.0}]
expect slow_ramp $figures settle_us 0 0

# A BIAS THAT NEVER STARTS
set figures [run_case dead {-on never}]
expect dead $figures status 0 0
expect dead $figures settle_us 1000 1000
expect dead $figures drop30_mv 19.9 20.1

# A DIFFERENT SUPPLY AND TIME CONSTANT
# 1.08 V of error decays with 1.5 us from 6 us to 2 mV at 6 + 1.5 ln 540 = 15.44 us.
set figures [run_case low_supply {-supply 1.4 -ramp 5.0 -on 6.0 -tau 1.5 -drop 1.1 -op_drop 1.1}]
expect low_supply $figures settle_us 10.43 10.50

# BAD INPUT
set figures [run_case op_off {-op_drop 0.02}]
expect op_off $figures status 1 1
set figures [run_case not_from_zero {-start 1.0}]
expect not_from_zero $figures status 1 1
set figures [run_case garbled {-garble 1}]
expect garbled $figures status 1 1
expect_missing_fails

# TWO TABLES, ONE LINE EACH IN ORDER
incr cases
set status [catch {exec tclsh [file join $root tools biasstart.tcl] [file join $work typical.csv] [file join $work dead.csv] 2>/dev/null} output]
set settles [regexp -all -inline -line {^settle_us = \S+$} $output]
if {$status || [llength $settles] != 2 || ![string match "*1000.000" [lindex $settles 1]] || [string match "*1000.000" [lindex $settles 0]]} {
    puts "FAIL two_tables: $output"
    incr failures
}

puts "biasstart measurement: $cases checks, $failures failures"
exit [expr {$failures > 0}]
