#!/usr/bin/env tclsh
# tclsh tools/crossings.tcl RUNS OUT.md CORNER ...
# Tabulates the block benches that make crossings ran under RUNS (one signoff
# sim folder per bench) at each crossing.

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

if {[llength $argv] < 3} { fail "usage: crossings.tcl RUNS OUT.md CORNER ..." }
lassign $argv runs out
set corners [lrange $argv 2 end]

# COLUMNS
# bench, figure, heading, whether every crossing must have it
set columns {
    {decision tdec_ns "decision ns" 1}
    {decision dpdn_min_v "lowest DP, DN V" 0}
    {trim span_mv "trim span mV" 1}
    {trim lsb_mv_1v4 "LSB at 1.4 V mV" 1}
    {refstart settle_us "refstart us" 1}
    {refstart vref_final_mv "VREF mV" 1}
    {monitor trip_v "monitor trip V" 0}
    {monitor startup_us "startup us" 0}
    {monitor wrong_decisions "wrong decisions" 0}
}

source [file join [file dirname [info script]] runlog.tcl]

set header "| Crossing |"
set rule "|---|"
foreach column $columns {
    append header " [lindex $column 2] |"
    append rule "---|"
}
set lines [list $header $rule]
foreach corner $corners {
    set line "| $corner |"
    foreach column $columns {
        lassign $column bench figure heading required
        set folders [glob -nocomplain -type d [file join $runs $bench spec $bench $corner*]]
        set value ""
        if {[llength $folders] > 1} { fail "$bench at $corner: more than one run folder" }
        if {[llength $folders] == 1} {
            set found [run_figures [lindex $folders 0]]
            if {[dict exists $found $figure]} { set value [format %.5g [dict get $found $figure]] }
        }
        if {$value eq "" && $required} { fail "$bench at $corner printed no $figure" }
        append line " $value |"
    }
    lappend lines $line
}

set handle [open $out w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
