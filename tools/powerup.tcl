#!/usr/bin/env tclsh
# tclsh tools/powerup.tcl [powerup.csv]
# Figures of the powerup bench from its wrdata table. Columns come in
# time/value pairs: vdd clk en ready flag trim5 trim4 trim3 trim2 trim1 trim0.

set trip_low 1.539
set trip_high 1.701
set names {vdd clk en ready flag trim5 trim4 trim3 trim2 trim1 trim0}

proc fail {message} {
    puts stderr "powerup: $message"
    exit 1
}

source [file join [file dirname [info script]] wrdata.tcl]
set path [table_path powerup.tcl powerup.csv]

# READ TABLE
set rows [read_wrdata $path $names]
set last [expr {$rows - 1}]

# EDGES
# The EN buffer's output sits near half of VDD while VDD is still tens of
# millivolts, so the wake is the last rise of EN before READY.
set rises {}
set en_row -1
set ready_row -1
set ready_drops 0
for {set row 1} {$row < $rows} {incr row} {
    set previous [expr {$row - 1}]
    if {[high clk $row] && ![high clk $previous]} { lappend rises $row }
    if {$ready_row < 0 && [high en $row] && ![high en $previous]} { set en_row $row }
    if {$ready_row < 0 && [high ready $row]} { set ready_row $row }
    if {$ready_row >= 0 && ![high ready $row] && [high ready $previous]} { incr ready_drops }
}
if {$en_row < 0} { fail "EN never rises" }
if {$ready_row < 0} { fail "READY never rises" }

# DECISIONS
# The decision of the cycle that starts at rise k is in FLAG at rise k+1.
# Reads inside the trip window are not judged.
set wrong $ready_drops
set reads_high 0
set reads_low 0
for {set k 0} {$k < [llength $rises] - 1} {incr k} {
    set row [lindex $rises $k]
    set next [lindex $rises [expr {$k + 1}]]
    if {![high ready $next]} continue
    set supply [value vdd $row]
    set decision [high flag $next]
    if {$supply > $trip_high} {
        incr reads_high
        incr wrong $decision
    } elseif {$supply < $trip_low} {
        incr reads_low
        incr wrong [expr {!$decision}]
    }
}
if {$reads_high == 0} { fail "no decision above the trip window after READY" }
if {$reads_low == 0} { fail "no decision below the trip window after READY" }

# CODE
# TRIM5 selects the positive array, TRIM4 to TRIM0 are the magnitude.
set magnitude 0
foreach bit {trim4 trim3 trim2 trim1 trim0} {
    set magnitude [expr {2 * $magnitude + [high $bit $last]}]
}
set code [expr {[high trim5 $last] ? $magnitude : -$magnitude}]

puts [format "ready_us = %.3f" [expr {([value time $ready_row] - [value time $en_row]) * 1e6}]]
puts [format "reads_high = %d" $reads_high]
puts [format "reads_low = %d" $reads_low]
puts [format "code = %d" $code]
puts [format "flag_wrong = %d" $wrong]
