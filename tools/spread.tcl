#!/usr/bin/env tclsh
# tclsh tools/spread.tcl OUT.md RUNS ...
# Trip-point spread of the mismatch samples that signoff sim left under each
# RUNS folder (spec/monitor/CORNER_sample_N/post.log), with the 95% chi-square
# interval of sigma.

package require math::statistics

proc fail {message} {
    puts stderr "spread: $message"
    exit 1
}

# Inverse of the chi-square distribution by bisection, 60 halvings.
proc chisquare_quantile {degrees probability} {
    set low 0.0
    set high [expr {10.0 * $degrees + 100.0}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[::math::statistics::cdf-chisquare $degrees $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc trip_of {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set trips [regexp -all -inline -line {^trip_v = (\S+)\s*$} $text]
    if {[llength $trips] != 2} { fail "$path has no single trip_v" }
    set value [lindex $trips 1]
    if {![string is double -strict $value]} { fail "$path: trip_v is not a number: $value" }
    return $value
}

proc summary {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set degrees [expr {$count - 1}]
    set low [expr {$sigma * sqrt($degrees / [chisquare_quantile $degrees 0.975])}]
    set high [expr {$sigma * sqrt($degrees / [chisquare_quantile $degrees 0.025])}]
    return [list $count $mean $sigma $low $high]
}

if {![info exists spread_library]} {
    if {[llength $argv] < 2} { fail "usage: spread.tcl OUT.md RUNS ..." }
    set out [lindex $argv 0]

    # SAMPLES BY CORNER
    set folders {}
    foreach runs [lrange $argv 1 end] {
        set found [glob -nocomplain -type d [file join $runs spec monitor *_sample_*]]
        if {$found eq ""} { fail "no mismatch sample under $runs" }
        lappend folders {*}$found
    }
    array set trips {}
    foreach folder [lsort -dictionary $folders] {
        if {![regexp {^(.+?)(_temp_[^_]+)?_sample_(\d+)$} [file tail $folder] -> corner]} {
            fail "unexpected run folder [file tail $folder]"
        }
        lappend trips($corner) [trip_of [file join $folder post.log]]
    }

    # TABLE
    set lines {"| Corner | Samples | Mean trip V | Sigma mV | 95% interval of sigma mV | Lowest V | Highest V |" "|---|---|---|---|---|---|---|"}
    foreach corner [lsort [array names trips]] {
        if {[llength $trips($corner)] < 2} { fail "$corner has fewer than two samples" }
        lassign [summary $trips($corner)] count mean sigma low high
        lappend lines [format "| %s | %d | %.4f | %.1f | %.1f to %.1f | %.4f | %.4f |" $corner $count $mean \
            [expr {1e3 * $sigma}] [expr {1e3 * $low}] [expr {1e3 * $high}] \
            [tcl::mathfunc::min {*}$trips($corner)] [tcl::mathfunc::max {*}$trips($corner)]]
    }
    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
}
