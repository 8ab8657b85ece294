# tests/harness.tcl
# Shared by the measurement tests. The sourcing test sets bench first. For
# monitor and offset, run_case writes a table with tests/cases/BENCH/make_table.tcl
# and runs tools/BENCH.tcl on it; expect checks one figure of a result.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests $bench]
file mkdir $work
set failures 0
set cases 0

proc run_case {name options} {
    global root work bench
    set table [file join $work $name.csv]
    exec tclsh [file join $root tests cases $bench make_table.tcl] $table {*}$options
    set status [catch {exec tclsh [file join $root tools $bench.tcl] $table 2>@1} output]
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# The figure must lie from low to high, or, with low and high both "absent",
# must not be printed.
proc expect {name figures figure low high} {
    global failures cases
    incr cases
    if {![dict exists $figures $figure]} {
        if {$low eq "absent"} return
        puts "FAIL $name: no $figure"
        incr failures
        return
    }
    set value [dict get $figures $figure]
    if {$low eq "absent" || $value < $low || $value > $high} {
        puts "FAIL $name: $figure = $value, expected [expr {$low eq "absent" ? "none" : "$low to $high"}]"
        incr failures
    }
}

# A table that does not exist must fail.
proc expect_missing_fails {} {
    global root work bench failures cases
    incr cases
    if {![catch {exec tclsh [file join $root tools $bench.tcl] [file join $work missing.csv] 2>@1}]} {
        puts "FAIL missing: a missing table passed"
        incr failures
    }
}
