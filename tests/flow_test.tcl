source [file join [file dirname [info script]] .. tools flow.tcl]

set work [file join $flow::root build tests flow]
file delete -force $work
set failures 0
set cases 0

proc read_case {name args} {
    global work
    set folder [file join $work $name]
    exec tclsh [file join $flow::root tests cases flow make_case.tcl] $folder $args
    if {[catch {flow::read_reports $folder} figures]} {
        return [dict create error $figures]
    }
    return $figures
}

proc expect {name figures figure value} {
    global failures cases
    incr cases
    if {[dict exists $figures error]} {
        puts "FAIL $name: [dict get $figures error]"
        incr failures
    } elseif {![dict exists $figures $figure] || [dict get $figures $figure] != $value} {
        puts "FAIL $name: expected $figure = $value, got $figures"
        incr failures
    }
}

proc expect_error {name figures words} {
    global failures cases
    incr cases
    if {![dict exists $figures error] || ![string match *$words* [dict get $figures error]]} {
        puts "FAIL $name: expected an error with \"$words\", got $figures"
        incr failures
    }
}

# KNOWN ANSWERS, WORST FIRST AND WORST LAST
set figures [read_case clean]
expect clean $figures setup_slack_slow_ns 396.423
expect clean $figures hold_slack_slow_ns 0.394
expect clean $figures setup_slack_fast_ns 399.168
expect clean $figures hold_slack_fast_ns 0.179
expect clean $figures violations 0

set figures [read_case reversed -setup_slow {396.423 997.429} -hold_slow {0.862 0.394} \
    -setup_fast {399.168 999.237} -hold_fast {0.179 0.268}]
expect reversed $figures setup_slack_slow_ns 396.423
expect reversed $figures hold_slack_slow_ns 0.394
expect reversed $figures setup_slack_fast_ns 399.168
expect reversed $figures hold_slack_fast_ns 0.179

# NEGATIVE SLACK
set figures [read_case violated -hold_fast {0.268 -0.042 0.179} -setup_slow {-1.250 396.423}]
expect violated $figures hold_slack_fast_ns -0.042
expect violated $figures setup_slack_slow_ns -1.250
expect violated $figures hold_slack_slow_ns 0.394

# EVERY KIND OF VIOLATION ADDS UP
set figures [read_case dirty -route 3 -antenna 2 -drc 5 -slew_slow 1 -cap_fast 4]
expect dirty $figures route_violations 3
expect dirty $figures antenna_violations 2
expect dirty $figures drc_violations 5
expect dirty $figures electrical_violations 5
expect dirty $figures violations 15

# MISSING REPORTS AND SECTIONS
expect_error no_hold [read_case no_hold -drop {{HOLD fast}}] "no section HOLD"
expect_error no_paths [read_case no_paths -setup_slow {}] "no path"
expect_error no_checks [read_case no_checks -drop checks.rpt] "checks.rpt is missing"
expect_error no_route [read_case no_route -drop route_drc.rpt] "route_drc.rpt is missing"
expect_error no_drc [read_case no_drc -drop drc.lyrdb] "drc.lyrdb is missing"
expect_error no_timing [read_case no_timing -drop timing_fast.rpt] "timing_fast.rpt is missing"
expect_error no_limit [read_case no_limit -garble {max_slew_violations max_slew}] "max_slew_violations printed 0 times"
expect_error no_rules [read_case no_rules -garble {<category> <group>}] "no rule categories"
expect_error cut_drc [read_case cut_drc -garble {</report-database> {}}] "not a whole report database"
expect_error twice [read_case twice -garble {"== LIMITS ==" "== HOLD ==\n== LIMITS =="}] "appears 2 times"

# GARBLED VALUES
expect_error garbled_slack [read_case garbled_slack -garble {399.168 399.1x8}] "unreadable slack"
expect_error infinite_slack [read_case infinite_slack -garble {399.168 INF}] "unreadable slack"
expect_error sign [read_case sign -garble {"0.179   slack (MET)" "-0.179   slack (MET)"}] "marked MET"
expect_error garbled_count [read_case garbled_count -antenna many] "not a count"
expect_error garbled_route [read_case garbled_route -route 1 -garble {"violation type:" "violation:"}] "not empty"

puts "flow_test: $cases cases, $failures failures"
exit [expr {$failures > 0}]
