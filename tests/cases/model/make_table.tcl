#!/usr/bin/env tclsh
# tclsh make_table.tcl OUT.csv ?option value ...?
# Writes a table of an ideal macro in the column pairs of benches/model_blocks.sp,
# with the cycles that it sets: codes 0, +31, -31 and the two half steps in
# calibration, a search of X from cycle 6 to 18, then the normal connection at
# v_trip from cycle 21, code 0 in 22, +31 and -31 in 23 and 24, a search from 25
# to 37, code 0 again in 38, and each bit alone in 39 to 43 (positive) and 44 to
# 48 (negative), with -bits_positive and -bits_negative per volt (by default
# 2^i times the LSB). Every firing has five rows, and X carries a
# kick after PH_CMP rises. VREF sits 2 mV high in cycles 21 to 30, as it does
# while it settles after the supply moves.

array set option {
    -vdd 1.8 -trip 1.62 -vref 0.1437 -ratio 0.0884 -lsb_positive 1.74e-3 -lsb_negative 1.79e-3
    -half_down 0.93e-3 -half_up 0.90e-3 -offset_wake 0.003 -offset_trip -0.002 -base 0.0004
    -drop_cycle -1 -garble 0 -disagree 0 -bits_positive {} -bits_negative {}
}
set out_path [lindex $argv 0]
array set option [lrange $argv 1 end]
foreach side {positive negative} {
    if {[llength $option(-bits_$side)] == 0} {
        foreach bit {0 1 2 3 4} { lappend option(-bits_$side) [expr {$option(-lsb_$side) * (1 << $bit)}] }
    }
}

proc supply {t} {
    global option
    if {$t < 19.2} { return $option(-vdd) }
    if {$t < 21.2} { return [expr {$option(-vdd) + ($option(-trip) - $option(-vdd)) * ($t - 19.2) / 2.0}] }
    return $option(-trip)
}

# X - INN before the firing for a code (sign, steps, half) in either connection
proc difference {cycle sign steps half} {
    global option
    set vdd [supply [expr {$cycle + 0.5}]]
    if {$sign} {
        set shift [expr {$vdd * ($steps * $option(-lsb_positive) - $half * $option(-half_down))}]
    } else {
        set shift [expr {$vdd * ($half * $option(-half_up) - $steps * $option(-lsb_negative))}]
    }
    if {$cycle < 21} { return [expr {$option(-base) + $shift}] }
    return [expr {$option(-ratio) * $vdd - $option(-vref) + $shift}]
}

# X - INN with one bit alone in the normal connection
proc bit_difference {cycle sign bit} {
    global option
    set vdd [supply [expr {$cycle + 0.5}]]
    set weight [lindex $option(-bits_[expr {$sign ? "positive" : "negative"}]) $bit]
    set shift [expr {($sign ? 1 : -1) * $vdd * $weight}]
    return [expr {$option(-ratio) * $vdd - $option(-vref) + $shift}]
}

# SEARCHES
# A bisection of the threshold in steps down to 0.05 mV, from 25.6 mV either side.
proc search {first threshold center} {
    set probes {}
    set low [expr {$center - 0.0256}]
    set high [expr {$center + 0.0256}]
    lappend probes $low $high
    for {set cycle [expr {$first + 2}]} {$cycle <= $first + 12} {incr cycle} {
        set middle [expr {($low + $high) / 2.0}]
        lappend probes $middle
        if {$middle < $threshold} { set low $middle } else { set high $middle }
    }
    return $probes
}

set wake_threshold [expr {$option(-base) + $option(-offset_wake)}]
set wake_probes [search 6 $wake_threshold $option(-base)]
set trip_probes [search 25 $option(-offset_trip) [difference 22 0 0 0]]

set handle [open $out_path w]
set previous_dec 0
for {set cycle 0} {$cycle < 49} {incr cycle} {
    set vdd [supply [expr {$cycle + 0.5}]]
    set cal [expr {$cycle < 21}]
    set window [expr {($cycle >= 6 && $cycle <= 18) || ($cycle >= 25 && $cycle <= 37)}]
    set inn [expr {$cycle >= 21 && $cycle <= 30 ? $option(-vref) + 0.002 : $option(-vref)}]
    set probe ""
    switch -- $cycle {
        2 - 23 { set value [difference $cycle 1 31 0] }
        3 - 24 { set value [difference $cycle 0 31 0] }
        4 { set value [difference $cycle 1 0 1] }
        5 { set value [difference $cycle 0 0 1] }
        39 - 40 - 41 - 42 - 43 { set value [bit_difference $cycle 1 [expr {$cycle - 39}]] }
        44 - 45 - 46 - 47 - 48 { set value [bit_difference $cycle 0 [expr {$cycle - 44}]] }
        default {
            set value [difference $cycle 0 0 0]
            if {$cycle >= 6 && $cycle <= 18} { set probe [lindex $wake_probes [expr {$cycle - 6}]] }
            if {$cycle >= 25 && $cycle <= 37} { set probe [lindex $trip_probes [expr {$cycle - 25}]] }
        }
    }
    # X follows INN in calibration, where both are reset to VREF, and not in
    # the normal connection. A search places X - INN itself.
    if {$probe ne ""} {
        set x [expr {$inn + $probe}]
    } elseif {$cal} {
        set x [expr {$inn + $value}]
    } else {
        set x [expr {$option(-vref) + $value}]
    }
    set threshold [expr {$cycle < 21 ? $wake_threshold : $option(-offset_trip)}]
    set dec [expr {$x - $inn < $threshold}]
    if {$cycle == $option(-disagree)} { set dec [expr {!$dec}] }
    set rest [expr {$cal ? $inn : 0.0}]
    set segment [expr {$cycle < 19 ? 0 : ($cycle < 22 ? 1 : 2)}]
    set rows [list \
        [list 0.1 0 0 $rest $previous_dec] \
        [list 0.501 1 0 $x $previous_dec] \
        [list 0.52 1 0 $x $previous_dec] \
        [list 0.53 1 1 [expr {$x + 0.005}] $dec] \
        [list 0.99 1 1 [expr {$x + 0.005}] $dec]]
    if {$cycle == $option(-drop_cycle)} { set rows [lrange $rows 0 2] }
    foreach row $rows {
        lassign $row offset clk ph_cmp x_now dec_now
        set t [expr {($cycle + $offset) * 1e-6}]
        set values [list $vdd $segment [expr {$clk * $vdd}] [expr {$cal * $vdd}] [expr {$ph_cmp * $vdd}] \
            [expr {$dec_now * $vdd}] $x_now $inn $inn [expr {$window * $vdd}]]
        set fields {}
        foreach value $values { lappend fields [format %.9e $t] [format %.9e $value] }
        if {$option(-garble) && $cycle == 10 && $offset == 0.52} { lset fields 13 nan(x) }
        puts $handle [join $fields " "]
    }
    set previous_dec $dec
}

# CLOCK LOW AFTER THE LAST FIRING
set fields {}
foreach value [list $vdd 2 0 0 0 [expr {$previous_dec * $vdd}] 0 $option(-vref) $option(-vref) 0] {
    lappend fields [format %.9e 49.1e-6] [format %.9e $value]
}
puts $handle [join $fields " "]
close $handle
