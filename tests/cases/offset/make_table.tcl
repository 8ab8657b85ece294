#!/usr/bin/env tclsh
# tclsh make_table.tcl OUT.csv ?option value ...?
# Writes an offset-bench table of an ideal comparator at eight rows per clock
# cycle, for the cases of tests/offset_test.tcl, which writes each table into
# build/tests/offset through tests/harness.tcl. DEC is 1 while X - INN is below
# -calibration (mV) in the calibration connection and below -normal in the
# normal one. The search left X - INN at -shift plus -injection at rest,
# -injection being X - INN at zero shift. Each search moves X - INN as the
# bench's searcher does: the lowest and the highest code of a 9-bit span of
# +-span (mV), then a successive approximation from the top bit down, one
# trial a firing, and then the step above its result and the result in turn.
# The normal connection holds the lowest code for six firings first, while INN
# sits -recovery (mV) off the settled VREF, and the search follows. The grid of each search lies off the
# thresholds, so each threshold is read to within half a step (span/256).
# In the normal connection INN sits -hold (mV, a list taken in turn, one value
# a firing) above the settled VREF before PH_RST falls, and drops by -step
# (mV) when the hold switch opens. TIGHT, the first column, rises at -tight
# (us); the comparator first fires at 80.25 us.

array set option {
    -calibration 2.7 -normal 3.0 -shift 2.0 -injection 0.4 -hold 0.15 -step 0.3
    -v_wake 1.8 -v_trip 1.62 -code 5 -span 25.6 -flip none
    -ready yes -never 0 -pause 20.0 -unsettled 0 -recovery -0.3
    -garble 0 -repeat 0 -backwards 0 -tight 75.0
}
set out_path [lindex $argv 0]
array set option [lrange $argv 1 end]

# SEGMENTS (us), as in benches/offset.sp
set t_ready 87.0
set starts {0.0 87.2 92.2 96.2 109.0 115.2 128.25}
set t_end [expr {128.25 + $option(-pause)}]
set step 0.125
set vref 0.142

proc segment_at {t} {
    global starts
    set segment 0
    for {set index 1} {$index < [llength $starts]} {incr index} {
        if {$t >= [lindex $starts $index]} { set segment $index }
    }
    return $segment
}

# X - INN (mV) and INN offset of each firing, and the decisions. -flip turns
# the decision of that trial of the normal search the other way.
set searched [expr {$option(-shift) + $option(-injection)}]
set firing_index 0
set search_index 0
set search_segment -1
set code 0
proc next_firing {segment} {
    global option searched firing_index search_index search_segment code best
    set hold 0.0
    if {$segment != $search_segment} {
        set search_segment $segment
        set search_index 0
        set code 0
    }
    switch $segment {
        0 { set difference [expr {$firing_index == 0 ? $option(-injection) : $searched + 3.0 / (1 + $firing_index)}] }
        1 { set difference $searched }
        2 { set difference [expr {$searched * $option(-v_trip) / $option(-v_wake)}] }
        4 {
            # VREF recovering from the change of connection, X at the lowest code
            set difference [expr {$searched - 0.027 - $option(-span)}]
            incr firing_index
            return [list $difference $option(-recovery) [expr {$difference < $option(-normal)}]]
        }
        3 - 5 {
            if {$segment == 3} {
                lassign [list [expr {$searched - 0.013}] $option(-calibration)] rest threshold
            } else {
                lassign [list [expr {$searched - 0.027}] $option(-normal)] rest threshold
                set holds $option(-hold)
                set hold [lindex $holds [expr {$search_index % [llength $holds]}]]
                if {$option(-never)} { set threshold 1e3 }
            }
            set difference [expr {$rest + $option(-span) * ($code - 256) / 256.0}]
            set decision [expr {$difference < $threshold}]
            if {$segment == 5 && $search_index == $option(-flip)} { set decision [expr {!$decision}] }
            # The searcher's next code, as the bench's searcher sets it
            if {$search_index == 0} {
                set code 511
            } elseif {$search_index == 1} {
                set code 256
            } elseif {$search_index >= 2 && $search_index <= 10} {
                set bit [expr {10 - $search_index}]
                if {!$decision} { set code [expr {$code & ~(1 << $bit)}] }
                if {$bit > 0} { set code [expr {$code | (1 << ($bit - 1))}] }
                if {$bit == 0} {
                    set best $code
                    set code [expr {min($best + 1, 511)}]
                }
            } elseif {$search_index > 10} {
                set code [expr {$code == $best ? min($best + 1, 511) : $best}]
            }
            incr search_index
            incr firing_index
            return [list $difference $hold $decision]
        }
    }
    incr firing_index
    return [list $difference $hold [expr {$difference < $option(-calibration)}]]
}

# ROWS
set handle [open $out_path w]
set dec 0
set difference 0.0
set hold 0.0
set rows [expr {int($t_end / $step)}]
for {set row 0} {$row <= $rows} {incr row} {
    set t [expr {$row * $step}]
    set phase [expr {$t - floor($t)}]
    set segment [segment_at $t]
    set running [expr {$t >= 80.0 && $segment < 6}]
    if {$running && $phase == 0.25} {
        lassign [next_firing $segment] difference hold decision
    }
    if {$running && $phase == 0.625} { set dec $decision }
    set vdd [expr {$t < 92.2 ? $option(-v_wake) : $option(-v_trip)}]
    set inn [expr {$vref + 1e-3 * ($running && $phase >= 0.5 ? $hold - $option(-step) : $hold)}]
    set x [expr {$running && $phase >= 0.5 ? $inn + 1e-3 * $difference : 0.0}]
    set ph_rst [expr {$running && $phase >= 0.5 ? 0.0 : $vdd}]
    set ph_cmp [expr {$running && $phase >= 0.625 && $phase < 0.875 ? $vdd : 0.0}]
    set ready [expr {$option(-ready) eq "yes" && $t >= $t_ready}]
    set vref_now [expr {$segment == 6 && $option(-unsettled) ? $vref + 2e-5 * ($t - 128.25) : $vref}]

    set magnitude [expr {abs($option(-code))}]
    set values [list [expr {$t >= $option(-tight) ? 1.0 : 0.0}] $vdd $segment [expr {$ready ? $vdd : 0.0}] $ph_rst $ph_cmp \
        [expr {$dec ? $vdd : 0.0}] $x $inn $vref_now [expr {$option(-code) > 0 ? $vdd : 0.0}]]
    foreach weight {16 8 4 2 1} {
        lappend values [expr {$magnitude & $weight ? $vdd : 0.0}]
    }
    set line {}
    foreach value $values {
        append line [format " %.9e %.9e" [expr {$t * 1e-6}] $value]
    }
    if {$option(-garble) && $row == 50} { set line [lrange $line 0 end-1] }
    puts $handle $line
    if {$option(-repeat) && $row == 60} { puts $handle $line }
    if {$option(-backwards) && $row == 70} { puts $handle $previous_line }
    set previous_line $line
}
close $handle
