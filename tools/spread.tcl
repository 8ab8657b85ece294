#!/usr/bin/env tclsh
# tclsh tools/spread.tcl OUT.md RUNS ...
# Trip-point spread of the monitor's mismatch samples that signoff sim left
# under the RUNS folders, with the 95% chi-square interval of sigma, and the
# contributors measured by each block's own runs at the same corner.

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

# Count, mean, sigma and the 95% interval of sigma.
proc summary {values} {
    set count [llength $values]
    if {$count < 2} { fail "fewer than two values" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set degrees [expr {$count - 1}]
    set low [expr {$sigma * sqrt($degrees / [chisquare_quantile $degrees 0.975])}]
    set high [expr {$sigma * sqrt($degrees / [chisquare_quantile $degrees 0.025])}]
    return [list $count $mean $sigma $low $high]
}

source [file join [file dirname [info script]] runlog.tcl]

# Values of one figure of one bench, by corner, from its sample runs (or its
# nominal runs with samples 0). Temperature suffixes are dropped from the corner.
proc collect {folders bench figure samples} {
    set values [dict create]
    foreach runs $folders {
        foreach folder [glob -nocomplain -type d [file join $runs spec $bench *]] {
            set name [file tail $folder]
            if {![regexp {^(.+?)(?:_temp_[^_]+)?(_sample_\d+)?$} $name -> corner sample]} continue
            if {$samples != ($sample ne "")} continue
            set found [run_figures $folder]
            if {![dict exists $found $figure]} { fail "$bench run $name printed no $figure" }
            dict lappend values $corner [dict get $found $figure]
        }
    }
    return $values
}

proc main {argv} {
    if {[llength $argv] < 2} { fail "usage: spread.tcl OUT.md RUNS ..." }
    set out [lindex $argv 0]
    set folders [lrange $argv 1 end]

    set trips [collect $folders monitor trip_v 1]
    if {[dict size $trips] == 0} { fail "no monitor sample under $folders" }
    set vrefs [collect $folders refstart vref_final_mv 1]
    set ratios [collect $folders ratio ratio_k 1]
    set raws [collect $folders offset raw_mv 1]
    set residuals [collect $folders offset residual_signed_mv 1]
    set lsbs [collect $folders trim lsb_mv_1v4 0]
    set supplies {tt 1.8 ss_cold 1.4 ff_hot 1.95}

    # SPREAD
    set lines {"| Corner | Samples | Mean trip V | Sigma mV | 95% interval of sigma mV | Lowest V | Highest V |" "|---|---|---|---|---|---|---|"}
    dict for {corner values} $trips {
        lassign [summary $values] count mean sigma low high
        lappend lines [format "| %s | %d | %.4f | %.1f | %.1f to %.1f | %.4f | %.4f |" $corner $count $mean \
            [expr {1e3 * $sigma}] [expr {1e3 * $low}] [expr {1e3 * $high}] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }

    # CONTRIBUTORS AT VDD
    # Each term is referred to VDD by the gain 1.62 V / VREF. The residual is
    # the sigma of its signed values, which holds the quantisation of the
    # search; its mean moves every trip alike and is no spread.
    lappend lines "" "| Corner | VREF mV | Offset scaling mV | Divider ratio mV | Residual mV | Quantisation mV | Root sum square mV | Trip sigma mV | Unexplained mV |" "|---|---|---|---|---|---|---|---|---|"
    dict for {corner values} $trips {
        foreach {name table} [list VREF $vrefs ratio $ratios offset $raws residual $residuals LSB $lsbs] {
            if {![dict exists $table $corner]} { fail "no $name runs at $corner" }
        }
        if {![dict exists $supplies $corner]} { fail "no wake supply known for $corner" }
        set trip_sigma [lindex [summary $values] 2]
        lassign [summary [dict get $vrefs $corner]] - vref vref_sigma
        set gain [expr {1.62 / (1e-3 * $vref)}]
        set term_vref [expr {$vref_sigma * $gain}]
        set scaling [expr {abs(1.0 - 1.62 / [dict get $supplies $corner])}]
        set term_offset [expr {[lindex [summary [dict get $raws $corner]] 2] * $scaling * $gain}]
        lassign [summary [dict get $ratios $corner]] - ratio ratio_sigma
        set term_ratio [expr {1620.0 * $ratio_sigma / $ratio}]
        set term_residual [expr {[lindex [summary [dict get $residuals $corner]] 2] * $gain}]
        set lsb [expr {[lindex [dict get $lsbs $corner] 0] * 1.62 / 1.4}]
        set term_quantisation [expr {$lsb / sqrt(12.0) * $gain}]
        set total [expr {sqrt($term_vref ** 2 + $term_offset ** 2 + $term_ratio ** 2 + $term_residual ** 2)}]
        set measured [expr {1e3 * $trip_sigma}]
        set unexplained [expr {sqrt(max(0.0, $measured ** 2 - $total ** 2))}]
        lappend lines [format "| %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f |" $corner \
            $term_vref $term_offset $term_ratio $term_residual $term_quantisation $total $measured $unexplained]
    }

    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
}

if {![info exists spread_library]} { main $argv }
