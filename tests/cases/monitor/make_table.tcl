#!/usr/bin/env tclsh
# tclsh make_table.tcl OUT.csv ?option value ...?
# Writes a monitor table of an ideal macro with the bench's segments, in the
# column pairs of benches/monitor.sp, at eight rows per clock cycle.

array set option {
    -wake 1.8 -trip 1.62 -startup 70.0 -n_wait 60 -flag normal -ready yes
    -kicks {} -garble 0 -repeat 0 -backwards 0 -flag_lag 0
    -settle 10.0 -late_dip 0 -pb_settle 20.0
}
set out_path [lindex $argv 0]
array set option [lrange $argv 1 end]

set t_wake 2.2
set t_hold 102.0
set t_ramp 114.0
set t_low 335.0
set t_end 345.0
set v_ramp_end [expr {1.75 - 1e-3 * ($t_low - $t_ramp - 1.0)}]
set step 0.125

proc supply {t} {
    global option t_hold t_ramp t_low v_ramp_end
    set wake $option(-wake)
    if {$t < $t_hold} { return $wake }
    if {$t < $t_hold + 1} { return [expr {$wake + (1.80 - $wake) * ($t - $t_hold)}] }
    if {$t < $t_ramp - 1} { return 1.80 }
    if {$t < $t_ramp} { return [expr {1.80 - 0.05 * ($t - $t_ramp + 1)}] }
    if {$t < $t_low - 1} { return [expr {1.75 - 1e-3 * ($t - $t_ramp)}] }
    if {$t < $t_low} { return [expr {$v_ramp_end + (1.40 - $v_ramp_end) * ($t - $t_low + 1)}] }
    return 1.40
}

proc segment {t} {
    global t_hold t_ramp t_low
    if {$t < $t_hold} { return 0 }
    if {$t < $t_ramp} { return 1 }
    if {$t < $t_low} { return 2 }
    return 3
}

set handle [open $out_path w]
set t_ready [expr {$t_wake + $option(-startup)}]
set t_run [expr {ceil($t_wake) + $option(-n_wait) + 1 - 0.01}]
set flag 0
set kick_index 0
set rows [expr {int($t_end / $step)}]
for {set row 0} {$row <= $rows} {incr row} {
    set t [expr {$row * $step}]
    set vdd [supply $t]
    set phase [expr {$t - floor($t)}]
    set clk [expr {$phase >= 0.5 ? $vdd : 0.0}]

    # FLAG takes the decision of the cycle that began at the last rise
    if {$row > 0 && $phase == 0.0} {
        set decision [expr {[supply [expr {$t - 0.5}]] < $option(-trip)}]
        switch -- $option(-flag) {
            normal { set flag $decision }
            high { set flag 1 }
            low { set flag 0 }
        }
    }
    set ready [expr {$option(-ready) eq "yes" && $t >= $t_ready}]
    # -flag_lag N holds FLAG low for N cycles after READY rises, as when
    # READY rose before the first normal decision reached FLAG.
    set shown_flag [expr {$ready && $t >= $t_ready + $option(-flag_lag) ? $flag : 0}]

    set ph_cmp [expr {$phase >= 0.625 && $phase < 0.875 ? $vdd : 0.0}]
    # -settle holds VREF 2 mV low for that long after the wake, and -late_dip
    # pulls it 1 mV low again at that time for one cycle.
    set vref 0.15
    if {$t >= $t_wake && $t < $t_wake + $option(-settle)} { set vref 0.148 }
    if {$option(-late_dip) > 0 && $t >= $t_wake + $option(-late_dip) && $t < $t_wake + $option(-late_dip) + 1} {
        set vref 0.149
    }
    if {[segment $t] == 1 && $phase == 0.625} {
        if {$kick_index < [llength $option(-kicks)]} {
            set vref [expr {0.15 + 1e-3 * [lindex $option(-kicks) $kick_index]}]
        }
        incr kick_index
    }

    # -pb_settle holds PB 10 mV above its final value for that long after the wake.
    set pb [expr {$vdd - 1.0}]
    if {$t >= $t_wake && $t < $t_wake + $option(-pb_settle)} { set pb [expr {$pb + 0.01}] }

    set values [list $vdd [segment $t] $clk [expr {$t >= $t_wake ? $vdd : 0.0}] \
        [expr {$ready ? $vdd : 0.0}] [expr {$shown_flag ? $vdd : 0.0}] \
        [expr {$t >= $t_run ? $vdd : 0.0}] $vref $ph_cmp [expr {$t < $t_ready ? $vdd : 0.0}] $pb]
    set line {}
    foreach value $values {
        append line [format " %.6e %.6e" [expr {$t * 1e-6}] $value]
    }
    if {$option(-garble) && $row == 100} { set line [string map {e- x-} $line] }
    puts $handle $line
    if {$option(-repeat) && $row == 60} { puts $handle $line }
    if {$option(-backwards) && $row == 70} { puts $handle $previous_line }
    set previous_line $line
}
close $handle
