#!/usr/bin/env tclsh
# tclsh tools/offset.tcl [offset.csv]
# Figures of the offset bench from its wrdata table. Columns come in
# time/value pairs: vdd segment ready ph_cmp dec x inn vref trim5..trim0.

set names {vdd segment ready ph_cmp dec x inn vref trim5 trim4 trim3 trim2 trim1 trim0}

proc fail {message} {
    puts stderr "offset: $message"
    exit 1
}

source [file join [file dirname [info script]] wrdata.tcl]
set path [table_path offset.tcl offset.csv]

# READ TABLE
set rows [read_wrdata $path $names]

# FIRINGS
# Each firing is sampled at the last row before PH_CMP leaves a tenth of the
# supply, so X and INN are at rest and not yet kicked. Its decision is DEC
# where PH_CMP falls again, as the logic samples it on that clock edge.
set firings {}
set decisions {}
set quiet 0
set ready_row -1
for {set row 1} {$row < $rows} {incr row} {
    set previous [expr {$row - 1}]
    if {$ready_row < 0 && [high ready $row]} { set ready_row $row }
    if {[value ph_cmp $row] < 0.1 * [value vdd $row]} { set quiet $row }
    if {[high ph_cmp $row] && ![high ph_cmp $previous]} { lappend firings $quiet }
    if {![high ph_cmp $row] && [high ph_cmp $previous] && [llength $firings] > [llength $decisions]} {
        lappend decisions [high dec $previous]
    }
}
if {$ready_row < 0} { fail "READY never rises" }

set rest_differences {}
set ramp {}
for {set k 0} {$k < [llength $decisions]} {incr k} {
    set row [lindex $firings $k]
    set decision [lindex $decisions $k]
    set difference [expr {[value x $row] - [value inn $row]}]
    if {round([value segment $row]) == 0} {
        if {$row > $ready_row} { lappend rest_differences $difference }
    } else {
        lappend ramp [list $row $decision $difference]
    }
}
if {[llength $rest_differences] < 3} { fail "fewer than three firings at rest after READY" }
if {[llength $ramp] < 3} { fail "fewer than three firings on the ramp" }

# REST AND FLIP
set rest [expr {[tcl::mathop::+ {*}[lrange $rest_differences end-4 end]] / [llength [lrange $rest_differences end-4 end]]}]
if {![lindex $ramp 0 1]} { fail "DEC is already low at the start of the ramp" }
set flip ""
foreach firing $ramp {
    lassign $firing row decision difference
    if {!$decision} {
        set flip $firing
        break
    }
}
if {$flip eq ""} { fail "DEC never falls on the ramp" }
lassign $flip flip_row - flip_difference

set residual_mv [expr {1e3 * abs($flip_difference - $rest)}]
set raw_mv [expr {1e3 * $flip_difference}]

# FINAL CODE
set magnitude 0
foreach bit {trim4 trim3 trim2 trim1 trim0} {
    set magnitude [expr {2 * $magnitude + [high $bit $flip_row]}]
}
set code [expr {[high trim5 $flip_row] ? $magnitude : -$magnitude}]

puts [format "residual_mv = %.3f" $residual_mv]
puts [format "raw_mv = %.3f" $raw_mv]
puts [format "trim_code = %d" $code]
