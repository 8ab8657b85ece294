#!/usr/bin/env tclsh
# tclsh tools/monitor.tcl [monitor.csv]
# Figures of the monitor bench from its wrdata table. Columns come in
# time/value pairs: vdd segment clk en ready flag run vref ph_cmp cal pb.

set trip_low 1.539
set trip_high 1.701
set pb_window 2e-3
set names {vdd segment clk en ready flag run vref ph_cmp cal pb}

proc fail {message} {
    puts stderr "monitor: $message"
    exit 1
}

source [file join [file dirname [info script]] wrdata.tcl]
set path [table_path monitor.tcl monitor.csv]

# READ TABLE
set rows [read_wrdata $path $names]

# EDGES
set rises {}
set falls {}
set en_row -1
set ready_row -1
set run_row -1
set ready_drops 0
set command_rises {}
for {set row 1} {$row < $rows} {incr row} {
    set previous [expr {$row - 1}]
    if {[high clk $row] && ![high clk $previous]} { lappend rises $row }
    if {![high clk $row] && [high clk $previous]} { lappend falls $row }
    if {$en_row < 0 && [high en $row]} { set en_row $row }
    if {$ready_row < 0 && [high ready $row]} { set ready_row $row }
    if {$ready_row >= 0 && ![high ready $row] && [high ready $previous]} { incr ready_drops }
    if {$run_row < 0 && [high run $row]} { set run_row $row }
    if {[high ph_cmp $row] && ![high ph_cmp $previous]} { lappend command_rises $row }
}
if {$en_row < 0} { fail "EN never rises" }
if {$run_row < 0} { fail "RUN never rises" }
if {$ready_row < 0} { fail "READY never rises" }
if {[llength $rises] < 3} { fail "fewer than three clock cycles" }

proc segment {row} {
    return [expr {round([value segment $row])}]
}

# WAIT
set wait_falls 0
foreach row $falls {
    if {$row > $en_row && $row <= $run_row} { incr wait_falls }
}
set n_wait [expr {$wait_falls - 2}]

# SETTLED REFERENCE
# VREF at a clock rise is at rest, before PH_RST opens. The search is judged
# at the last rise before READY, and the settled value is the last rise at
# the same supply before the 1.80 V hold.
set search_rest -1
set wake_rest -1
set hold_rest -1
foreach row $rises {
    if {$row < $ready_row} { set search_rest $row }
    if {[segment $row] == 0 && $row > $ready_row} { set wake_rest $row }
    if {[segment $row] == 1} { set hold_rest $row }
}
if {$wake_rest < 0} { fail "no clock rise between READY and the 1.80 V hold" }
if {$hold_rest < 0} { fail "no clock rise in the 1.80 V hold" }
set vref_ready_mv [expr {([value vref $search_rest] - [value vref $wake_rest]) * 1e3}]

# START-UP
# A decision counts only once VREF stays within 0.5 mV of its settled value,
# so start-up is the later of READY and the first rise from which it does.
set last_rests {}
foreach row $rises {
    if {$row > $ready_row && $row <= $wake_rest} { lappend last_rests [value vref $row] }
}
set last_rests [lrange $last_rests end-9 end]
if {[llength $last_rests] < 10} { fail "fewer than ten clock rises between READY and the 1.80 V hold" }
if {[tcl::mathfunc::max {*}$last_rests] - [tcl::mathfunc::min {*}$last_rests] > 0.25e-3} {
    fail "VREF still moves by more than 0.25 mV over the last ten cycles before the 1.80 V hold"
}
# Microseconds from EN to the first clock rise from which a column stays
# within window of its value at the rise before the 1.80 V hold.
proc settle_us {name window label} {
    global rises en_row wake_rest
    set settled_row -1
    foreach row $rises {
        if {$row <= $en_row || $row > $wake_rest} continue
        if {abs([value $name $row] - [value $name $wake_rest]) > $window} {
            set settled_row -1
        } elseif {$settled_row < 0} {
            set settled_row $row
        }
    }
    if {$settled_row < 0} { fail "$label never settles after EN" }
    return [expr {([value time $settled_row] - [value time $en_row]) * 1e6}]
}

set vref_settle_us [settle_us vref 0.5e-3 VREF]

# SETTLED TAIL BIAS
# PB is read at the same rises. A 2 mV step of PB moves the tail current by
# about 2%, so it counts as settled within 2 mV of its value before the hold.
set pb_settle_us [settle_us pb $pb_window PB]

set ready_us [expr {([value time $ready_row] - [value time $en_row]) * 1e6}]
set startup_us [expr {max($ready_us, $vref_settle_us, $pb_settle_us)}]

set fire_worst 0.0
set fire_count 0
foreach row $command_rises {
    if {[segment $row] != 1} continue
    set deviation [expr {([value vref $row] - [value vref $hold_rest]) * 1e3}]
    if {abs($deviation) > abs($fire_worst)} { set fire_worst $deviation }
    incr fire_count
}
if {$fire_count == 0} { fail "no comparator firing in the 1.80 V hold" }

# DECISIONS
# The decision of the cycle that starts at rise k is in FLAG at rise k+1.
# The first one counted is the one in FLAG when READY rises, so a wake at
# 1.40 V checks that FLAG is already high with READY (design review R2-2).
set wrong 0
set trip_v ""
set ramp_start_flag ""
set ready_flag_wrong ""
for {set k 0} {$k < [llength $rises] - 1} {incr k} {
    set row [lindex $rises $k]
    set next [lindex $rises [expr {$k + 1}]]
    if {![high ready $next]} continue
    set supply [value vdd $row]
    set decision [high flag $next]
    if {$ramp_start_flag eq "" && [segment $row] == 2} {
        set ramp_start_flag [high flag $row]
        if {$ramp_start_flag} { incr wrong }
    }
    set is_wrong [expr {($supply > $trip_high && $decision) || ($supply < $trip_low && !$decision)}]
    if {$ready_flag_wrong eq ""} { set ready_flag_wrong $is_wrong }
    incr wrong $is_wrong
    if {$trip_v eq "" && [segment $row] == 2 && $decision && !$ramp_start_flag} {
        set trip_v $supply
    }
}
if {$ramp_start_flag eq ""} { fail "the ramp never starts with READY high" }
incr wrong $ready_drops

puts [format "startup_us = %.3f" $startup_us]
puts [format "ready_us = %.3f" $ready_us]
puts [format "vref_settle_us = %.3f" $vref_settle_us]
puts [format "pb_settle_us = %.3f" $pb_settle_us]
puts [format "n_wait = %d" $n_wait]
puts [format "vref_ready_mv = %.3f" $vref_ready_mv]
puts [format "vref_fire_mv = %.3f" $fire_worst]
puts [format "ramp_start_flag = %d" $ramp_start_flag]
puts [format "ready_flag_wrong = %d" $ready_flag_wrong]
puts [format "wrong_decisions = %d" $wrong]
if {$trip_v ne ""} {
    puts [format "trip_v = %.4f" $trip_v]
} else {
    puts stderr "monitor: FLAG never set on the ramp, or was set at its start"
}
