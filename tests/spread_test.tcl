#!/usr/bin/env tclsh
# tclsh tests/spread_test.tcl
# Known answers for tools/spread.tcl: chi-square quantiles, sigma and its
# interval, and run folders that are missing or garbled.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests spread]
set spread_library 1
source [file join $root tools spread.tcl]
set failures 0
set checks 0

proc near {name value low high} {
    global failures checks
    incr checks
    if {!([string is double -strict $value] && $value >= $low && $value <= $high)} {
        puts "FAIL $name: $value, expected $low to $high"
        incr failures
    }
}

# QUANTILES FROM PRINTED TABLES
near chi29_low [chisquare_quantile 29 0.025] 16.04 16.06
near chi29_high [chisquare_quantile 29 0.975] 45.71 45.73
near chi7_low [chisquare_quantile 7 0.025] 1.685 1.695
near chi7_high [chisquare_quantile 7 0.975] 16.01 16.02

# SIGMA OF 1.60 V AND 1.64 V, FOUR OF EACH
lassign [summary {1.60 1.64 1.60 1.64 1.60 1.64 1.60 1.64}] count mean sigma low high
near mean $mean 1.6199 1.6201
near sigma $sigma 0.02137 0.02139
near interval_low [expr {$low / $sigma}] 0.660 0.663
near interval_high [expr {$high / $sigma}] 2.03 2.04

# RUN FOLDERS
# tests/cases/spread holds one folder of runs per case; "missing" has none.
set cases [file join $root tests cases spread]
file mkdir $work

proc status_of {name} {
    global root cases work
    return [catch {exec tclsh [file join $root tools spread.tcl] [file join $work $name.md] \
        [file join $cases $name] 2>@1}]
}
proc expect_status {name status} {
    global failures checks
    incr checks
    if {[status_of $name] != $status} {
        puts "FAIL $name: exit status is not $status"
        incr failures
    }
}

expect_status good 0
incr checks
set handle [open [file join $work good.md]]
set table [read $handle]
close $handle
# The contributors of the cases are 11.2 mV each for VREF, the tt offset and
# the residual, 17.7 mV for the ss_cold offset, 1.8 mV for the ratio, 5.3 mV
# for the quantisation.
foreach pattern {
    {\| tt \| 3 \| 1\.6300 \| 26\.5 \| 13\.8 to 166\.3 \|}
    {\| ss_cold \| 3 \| 1\.5800 \| 26\.5 \|}
    {\| tt \| 11\.2 \| 11\.2 \| 1\.8 \| 11\.2 \| 5\.3 \| 19\.6 \| 26\.5 \| 17\.8 \|}
    {\| ss_cold \| 11\.2 \| 17\.7 \| 1\.8 \| 11\.2 \| 5\.3 \| 23\.9 \| 26\.5 \| 11\.5 \|}
} {
    incr checks
    if {![regexp $pattern $table]} {
        puts "FAIL good: no line like $pattern in\n$table"
        incr failures
    }
}
expect_status missing 1
expect_status no_blocks 1
expect_status no_trip 1
expect_status garbled 1
expect_status alone 1

puts "spread measurement: $checks checks, $failures failures"
exit [expr {$failures > 0}]
