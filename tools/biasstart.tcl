#!/usr/bin/env tclsh
# tclsh tools/biasstart.tcl [TABLE ...]
# Settling of the comparator's bias in each case of the biasstart bench, from
# its wrdata tables. Columns come in time/value pairs: vdd pd pb pb_op.

set window 2e-3
set not_settled_us 1000
set names {vdd pd pb pb_op}

proc fail {message} {
    puts stderr "biasstart: $message"
    exit 1
}

source [file join [file dirname [info script]] wrdata.tcl]

if {[llength $argv] > 0} {
    set paths $argv
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set paths [lsort -dictionary [glob -nocomplain -directory $::env(SIGNOFF_DIR) biasstart_*.csv]]
    if {[llength $paths] == 0} { fail "no biasstart_*.csv in $::env(SIGNOFF_DIR)" }
} else {
    fail "no table given and SIGNOFF_DIR unset"
}

# VDD - PB at time t, between the rows that bracket it
proc drop_at {rows t} {
    for {set row 1} {$row < $rows} {incr row} {
        set after [value time $row]
        if {$after < $t} continue
        set before [value time [expr {$row - 1}]]
        set share [expr {$after > $before ? ($t - $before) / ($after - $before) : 1.0}]
        set drop_before [expr {[value vdd [expr {$row - 1}]] - [value pb [expr {$row - 1}]]}]
        set drop_after [expr {[value vdd $row] - [value pb $row]}]
        return [expr {$drop_before + $share * ($drop_after - $drop_before)}]
    }
    fail "the run ends before [format %.3g $t] s"
}

foreach path $paths {
    set rows [read_wrdata $path $names]
    set last [expr {$rows - 1}]
    set supply [value vdd $last]
    set target [value pb_op $last]
    if {[value vdd 0] > 0.1} { fail "$path does not start from a supply of 0 V" }
    if {$supply - $target < 0.5} {
        fail "$path: the operating point holds the bias off ([format %.3f [expr {$supply - $target}]] V across its PMOS stack)"
    }

    # START
    # The later of the supply reaching its final value and PD falling.
    set start_row -1
    for {set row 0} {$row < $rows} {incr row} {
        if {[value vdd $row] >= $supply - 1e-4} { set start_row $row; break }
    }
    if {[high pd $last]} { fail "$path: PD is still high at the end" }
    for {set row $last} {$row > 0} {incr row -1} {
        if {[high pd [expr {$row - 1}]]} {
            if {$row > $start_row} { set start_row $row }
            break
        }
    }
    set start [value time $start_row]

    # SETTLING
    # From the start to the first row after which PB stays within the window.
    set outside -1
    for {set row $last} {$row >= 0} {incr row -1} {
        if {abs([value pb $row] - $target) > $window} { set outside $row; break }
    }
    if {$outside == $last} {
        puts stderr "biasstart: $path: PB is still more than [expr {$window * 1e3}] mV from its operating point at the end"
        set settle_us $not_settled_us
    } else {
        set settle_us [expr {max(0.0, ([value time [expr {$outside + 1}]] - $start) * 1e6)}]
    }

    puts [format "settle_us = %.3f" $settle_us]
    puts [format "drop30_mv = %.2f" [expr {[drop_at $rows [expr {$start + 30e-6}]] * 1e3}]]
}
