#!/usr/bin/env tclsh
# tclsh tests/bound_test.tcl
# Known answers for tools/bound.tcl from run folders in tests/cases/bound.

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases bound]
set work [file join $root build tests bound]
file mkdir $work
set failures 0
set checks 0

proc bound {name arguments} {
    global root cases work
    set folder [file join $cases $name]
    set options {}
    foreach {option value} $arguments {
        if {$option in {-trips -blocks}} { set value [file join $folder $value] }
        lappend options $option $value
    }
    set status [catch {exec tclsh [file join $root tools bound.tcl] [file join $work $name.md] {*}$options 2>@1} output]
    return [list $status $output]
}

proc check {name condition message} {
    global failures checks
    incr checks
    if {!$condition} {
        puts "FAIL $name: $message"
        incr failures
    }
}

proc expect_line {name output pattern} {
    check $name [regexp -line $pattern $output] "no line like $pattern"
}

# PRESENT FIGURES
# The nominal trips, sigmas and ratios of the hand-made bound table, whose
# bounds the script must give again.
set like {-like ff_1v4_hot_rclow=ff_hot -like ff_1v95_hot_rchigh=ff_hot -like ss_1v4_cold_rclow=ss_cold -like fs_1v4_cold_rchigh=ss_cold}
lassign [bound present [list -trips nominal -trips wake -trips crossings -blocks blocks {*}$like]] status output
check present [expr {$status == 0}] "exit status $status\n$output"
expect_line present $output {^\| tt, 27 C, woken at 1.8 V \| tt \| 1.80 \| 1.6185 \| 1.5 \| 2.07 \| 11.29 \| 0.101 \| 9.4 \| 10.9 \|$}
expect_line present $output {^\| ss_cold, 0 C, woken at 1.4 V \| ss_cold \| 1.40 \| 1.5985 \| 21.5 \| 2.18 \| 11.16 \| 0.142 \| 13.8 \| 35.3 \|$}
expect_line present $output {^\| ss_cold, 0 C, woken at 1.95 V \| ss_cold \| 1.95 \| 1.5645 \| 55.5 \| 2.18 \| 11.16 \| 0.198 \| 19.2 \| 74.7 \|$}
expect_line present $output {^\| ff_1v95_hot_rchigh, 85 C, woken at 1.95 V \| ff_hot \| 1.95 \| 1.5735 \| 46.5 \| 2.20 \| 11.47 \| 0.193 \| 19.5 \| 66.0 \|$}
expect_line present $output {^bound_worst_mv = 74.7$}
expect_line present $output {^\| ss_cold, 0 C, woken at 1.95 V \| 4 \| 1.5365 \| 2 \| no \|$}
expect_line present $output {^samples_outside = 1$}

# A crossing with no block runs of its own needs -like.
lassign [bound present {-trips crossings -blocks blocks}] status output
check no_like [expr {$status != 0}] "a crossing with no sigma passed"

# WORST IN BOTH ORDERS
# ff_hot sorts before tt. Its trip error is 40 mV in worst_first and 5 mV in
# worst_last, and tt's the other way round.
lassign [bound worst_first {-trips nominal -blocks blocks}] status output
check worst_first [expr {$status == 0}] "exit status $status\n$output"
expect_line worst_first $output {^bound_worst_mv = 53\.1$}
expect_line worst_first $output {for ff_hot, 85 C, woken at 1.95 V, within}
lassign [bound worst_last {-trips nominal -blocks blocks}] status output
check worst_last [expr {$status == 0}] "exit status $status\n$output"
expect_line worst_last $output {^bound_worst_mv = 46\.8$}
expect_line worst_last $output {for tt, 27 C, woken at 1.8 V, within}

# MISSING AND GARBLED INPUT
foreach {name arguments} {
    missing {-trips nominal -blocks blocks}
    garbled {-trips nominal -blocks blocks}
    no_title {-trips nominal -blocks blocks}
    no_trip {-trips nominal -blocks blocks}
    present {-trips nominal}
    present {-trips wake -blocks nominal}
} {
    lassign [bound $name $arguments] status output
    check "$name $arguments" [expr {$status != 0}] "passed\n$output"
}

puts "bound: $checks checks, $failures failures"
exit [expr {$failures > 0}]
