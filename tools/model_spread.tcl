#!/usr/bin/env tclsh
# tclsh tools/model_spread.tcl RUN SPREAD.md CORNER DRAWS OUT.md

set model_library 1
source [file join [file dirname [info script]] model.tcl]

# FIGURES OF THE MODEL BENCH
proc run_printed {folder} {
    set path [file join $folder command.log]
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [printed $text]
}

# The contributors row of one corner, in mV at VDD
proc contributors {path corner} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set header ""
    foreach line $lines {
        set cells [lmap cell [split [string trim $line |] |] { string trim $cell }]
        if {[lindex $cells 0] eq "Corner" && [lindex $cells 1] eq "VREF mV"} {
            set header $cells
            continue
        }
        if {$header ne "" && [lindex $cells 0] eq $corner} {
            set row [dict create]
            foreach name $header value $cells {
                if {$name eq "Corner"} continue
                if {![string is double -strict $value]} { fail "$path: $name of $corner is not a number: $value" }
                dict set row $name $value
            }
            foreach name {{VREF mV} {Offset scaling mV} {Divider ratio mV} {Residual mV} {Quantisation mV}} {
                if {![dict exists $row $name]} { fail "$path has no column $name" }
            }
            return $row
        }
    }
    fail "$path has no contributors row for $corner"
}

# Block sigmas at the comparator from the contributors at VDD, which were
# referred by 1/k. The offset's term was scaled by |1 - 1.62 / VDD_wake|, and
# the residual's part above the quantisation is an offset the search cannot see.
proc sigmas {row ratio vdd_wake} {
    set scaling [expr {abs(1.0 - 1.62 / $vdd_wake)}]
    if {$scaling < 0.01} { fail "a wake at $vdd_wake V leaves no offset scaling to refer back" }
    set residual [dict get $row {Residual mV}]
    set quantisation [dict get $row {Quantisation mV}]
    return [dict create \
        sigma_vref [expr {1e-3 * [dict get $row {VREF mV}] * $ratio}] \
        sigma_offset [expr {1e-3 * [dict get $row {Offset scaling mV}] * $ratio / $scaling}] \
        sigma_ratio [expr {[dict get $row {Divider ratio mV}] / 1620.0}] \
        sigma_unseen [expr {1e-3 * sqrt(max(0.0, $residual ** 2 - $quantisation ** 2)) * $ratio}]]
}

proc main {argv} {
    if {[llength $argv] != 5} { fail "usage: model_spread.tcl RUN SPREAD.md CORNER DRAWS OUT.md" }
    lassign $argv folder spread corner draws out
    set figures [run_printed $folder]
    foreach name {k vref_mv lsb_positive_mv lsb_negative_mv half_down_mv half_up_mv raw_mv offset_trip_mv
                  vdd_wake_v vdd_trip_v vn_uv monitor_s trip_model_v trip_transistor_v} {
        need $figures $name "the model bench"
    }
    set wake [dict get $figures vdd_wake_v]
    set ratio [dict get $figures k]
    set spreads [sigmas [contributors $spread $corner] $ratio $wake]

    set arguments [list +vref=[expr {1e-3 * [dict get $figures vref_mv]}] +ratio=$ratio \
        +lsb_positive=[expr {1e-3 * [dict get $figures lsb_positive_mv] / $wake}] \
        +lsb_negative=[expr {1e-3 * [dict get $figures lsb_negative_mv] / $wake}] \
        +half_down=[expr {1e-3 * [dict get $figures half_down_mv] / $wake}] \
        +half_up=[expr {1e-3 * [dict get $figures half_up_mv] / $wake}] \
        +offset_wake=[expr {1e-3 * [dict get $figures raw_mv]}] \
        +offset_trip=[expr {1e-3 * [dict get $figures offset_trip_mv]}] \
        +vdd_wake=$wake +vdd_trip=[dict get $figures vdd_trip_v] \
        +vref_noise=[expr {1e-6 * [dict get $figures vn_uv]}] +draws=$draws +seed=1]
    foreach side {positive negative} {
        for {set bit 0} {$bit < 5} {incr bit} {
            need $figures bit_$side${bit}_mv "the model bench"
            lappend arguments "+bit_$side$bit=[expr {1e-3 * [dict get $figures bit_$side${bit}_mv] / [dict get $figures vdd_trip_v]}]"
        }
    }
    dict for {name value} $spreads { lappend arguments "+$name=$value" }

    set start [clock milliseconds]
    set result [run_model $arguments]
    set seconds [expr {([clock milliseconds] - $start) / 1e3}]
    foreach name {draws tripped trip_mean_v trip_sigma_mv trip_lowest_v trip_highest_v} {
        need $result $name model
    }

    set lines [list \
        "| Corner | Draws | Tripped | Mean trip V | Sigma mV | Lowest V | Highest V | Model s | One monitor run s |" \
        "|---|---|---|---|---|---|---|---|---|" \
        [format "| %s | %d | %d | %.4f | %.1f | %.4f | %.4f | %.2f | %.0f |" $corner \
            [dict get $result draws] [dict get $result tripped] [dict get $result trip_mean_v] \
            [dict get $result trip_sigma_mv] [dict get $result trip_lowest_v] [dict get $result trip_highest_v] \
            $seconds [dict get $figures monitor_s]] \
        "" \
        "| Block sigma at the comparator | Value |" \
        "|---|---|" \
        [format "| VREF | %.3f mV |" [expr {1e3 * [dict get $spreads sigma_vref]}]] \
        [format "| Raw offset | %.3f mV |" [expr {1e3 * [dict get $spreads sigma_offset]}]] \
        [format "| Divider ratio | %.3f %% |" [expr {1e2 * [dict get $spreads sigma_ratio]}]] \
        [format "| Offset unseen by the search | %.3f mV |" [expr {1e3 * [dict get $spreads sigma_unseen]}]] \
        [format "| VREF noise, per decision | %.1f uV |" [dict get $figures vn_uv]] \
        "" \
        "| Trip bin mV | Draws |" \
        "|---|---|"]
    for {set low 1500} {$low < 1750} {incr low 5} {
        need $result histogram_$low model
        lappend lines [format "| %d to %d | %d |" $low [expr {$low + 5}] [dict get $result histogram_$low]]
    }
    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
}

if {![info exists model_spread_library]} { main $argv }
