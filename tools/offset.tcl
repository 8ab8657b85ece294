#!/usr/bin/env tclsh
# tclsh tools/offset.tcl [offset.csv]
# Figures of the offset bench from its wrdata table. Columns come in
# time/value pairs: tight vdd segment ready ph_rst ph_cmp dec x inn vref
# trim5..trim0. TIGHT is 1 from where the deck tightens its reltol.

set names {tight vdd segment ready ph_rst ph_cmp dec x inn vref trim5 trim4 trim3 trim2 trim1 trim0}

# A threshold bracketed more widely than this was not searched to its last
# step, and each search must reach this far beyond its threshold both ways.
set resolution_mv 0.3
set span_mv 10.0
set settled_mv 0.05
set settled_window 5e-6

proc fail {message} {
    puts stderr "offset: $message"
    exit 1
}

source [file join [file dirname [info script]] wrdata.tcl]
set path [table_path offset.tcl offset.csv]

# READ TABLE
set rows [read_wrdata $path $names]

proc segment {row} {
    return [expr {round([value segment $row])}]
}

# FIRINGS
# Each firing is sampled at the last row before PH_CMP leaves a tenth of the
# supply, so X and INN are at rest and not yet kicked. Its decision is DEC
# where PH_CMP falls again, as the logic samples it on that clock edge. INN is
# also read at the last row before PH_RST leaves nine tenths of the supply,
# where the hold switch starts to open.
set firings {}
set holds {}
set decisions {}
set quiet 0
set closed 0
set ready_row -1
for {set row 1} {$row < $rows} {incr row} {
    set previous [expr {$row - 1}]
    if {$ready_row < 0 && [high ready $row]} { set ready_row $row }
    if {[value ph_rst $row] > 0.9 * [value vdd $row]} { set closed $row }
    if {[value ph_cmp $row] < 0.1 * [value vdd $row]} { set quiet $row }
    if {[high ph_cmp $row] && ![high ph_cmp $previous]} {
        lappend firings $quiet
        lappend holds $closed
    }
    if {![high ph_cmp $row] && [high ph_cmp $previous] && [llength $firings] > [llength $decisions]} {
        lappend decisions [high dec $previous]
    }
}
if {$ready_row < 0} { fail "READY never rises" }
if {[llength $firings] == 0} { fail "the comparator never fires" }
if {[value tight [lindex $firings 0]] < 0.5} {
    fail "the comparator fires before the deck tightens its reltol"
}

# Firings of one segment as {row decision difference hold}, difference in
# volts and hold the row where the hold switch opens
proc segment_firings {wanted} {
    global firings holds decisions
    set result {}
    foreach row $firings hold $holds decision $decisions {
        if {$decision eq "" || [segment $row] != $wanted} continue
        lappend result [list $row $decision [expr {[value x $row] - [value inn $row]}] $hold]
    }
    return $result
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# THRESHOLD OF A SEARCH
# The bench's searcher tries the lowest and the highest X - INN of its span,
# then approximates the threshold from the top bit down. The threshold is the
# middle between the highest X - INN with DEC high and the lowest with DEC
# low, which must be the adjacent steps of one fine bracket, with the span
# reaching at least span_mv beyond the threshold on both sides.
proc threshold {name search} {
    global resolution_mv span_mv
    if {[llength $search] < 3} { fail "fewer than three firings on the $name search" }
    set high ""
    set low ""
    set lowest ""
    set highest ""
    foreach firing $search {
        lassign $firing row decision difference
        if {$lowest eq "" || $difference < $lowest} { set lowest $difference }
        if {$highest eq "" || $difference > $highest} { set highest $difference }
        if {$decision} {
            if {$high eq "" || $difference > [lindex $high 2]} { set high $firing }
        } elseif {$low eq "" || $difference < [lindex $low 2]} {
            set low $firing
        }
    }
    if {$high eq "" || $low eq ""} { fail "DEC never changes on the $name search" }
    set width_mv [expr {1e3 * ([lindex $low 2] - [lindex $high 2])}]
    if {$width_mv <= 0} {
        fail [format "DEC on the %s search is high at %.3f mV and low at %.3f mV, not above it" \
            $name [expr {1e3 * [lindex $high 2]}] [expr {1e3 * [lindex $low 2]}]]
    }
    if {$width_mv > $resolution_mv} {
        fail [format "the %s search brackets its threshold only to %.3f mV" $name $width_mv]
    }
    set threshold [expr {([lindex $high 2] + [lindex $low 2]) / 2}]
    foreach {side reach} [list below [expr {$threshold - $lowest}] above [expr {$highest - $threshold}]] {
        if {1e3 * $reach < $span_mv} {
            fail [format "the %s search reaches only %.3f mV %s its threshold, less than %.0f mV" \
                $name [expr {1e3 * $reach}] $side $span_mv]
        }
    }
    return [list $threshold [lindex $low 0]]
}

# SHIFT SET AT WAKE
# The sign cycle runs at zero shift, so its X - INN is the injection alone.
set sign_row [lindex $firings 0]
if {[segment $sign_row] != 0} { fail "no firing during the search" }
set injection [expr {[value x $sign_row] - [value inn $sign_row]}]
set rest {}
set wake_supply {}
foreach firing [segment_firings 1] {
    lassign $firing row decision difference
    if {$row <= $ready_row} continue
    lappend rest $difference
    lappend wake_supply [value vdd $row]
}
if {[llength $rest] < 3} { fail "fewer than three firings at rest after READY" }
set searched [mean [lrange $rest end-2 end]]
set v_wake [mean [lrange $wake_supply end-2 end]]
set shift [expr {$searched - $injection}]

# BOTH CONNECTIONS
lassign [threshold calibration [segment_firings 3]] calibration_threshold
# Segment 4 holds the cycles that VREF takes to recover from the change of
# connection, and the normal search is segment 5.
set normal [segment_firings 5]
lassign [threshold normal $normal] normal_threshold flip_row
set v_trip [value vdd $flip_row]

# SETTLED REFERENCE
set last_row [expr {$rows - 1}]
if {[segment $last_row] != 6} { fail "the table ends before the clock stops" }
set vref_settled [value vref $last_row]
set earlier -1
for {set row $last_row} {$row >= 0 && [segment $row] == 6} {incr row -1} {
    if {[value time $last_row] - [value time $row] >= $settled_window} {
        set earlier $row
        break
    }
}
if {$earlier < 0} { fail "the clock stops for less than [expr {$settled_window * 1e6}] us" }
if {1e3 * abs($vref_settled - [value vref $earlier]) > $settled_mv} {
    fail [format "VREF still moves by %.3f mV over the last %.0f us" \
        [expr {1e3 * ($vref_settled - [value vref $earlier])}] [expr {$settled_window * 1e6}]]
}

# HOLD OF VREF ON INN
# Read on the normal search from its first low decision on.
set hold_worst ""
set seen_low 0
foreach firing $normal {
    lassign $firing row decision difference hold
    if {!$decision} { set seen_low 1 }
    if {!$seen_low} continue
    set deviation [expr {[value inn $hold] - $vref_settled}]
    if {$hold_worst eq "" || abs($deviation) > abs($hold_worst)} { set hold_worst $deviation }
}

# FINAL CODE
set magnitude 0
foreach bit {trim4 trim3 trim2 trim1 trim0} {
    set magnitude [expr {2 * $magnitude + [high $bit $flip_row]}]
}
set code [expr {[high trim5 $flip_row] ? $magnitude : -$magnitude}]

puts [format "residual_mv = %.3f" [expr {1e3 * abs($normal_threshold - $searched)}]]
puts [format "residual_signed_mv = %.3f" [expr {1e3 * ($normal_threshold - $searched)}]]
puts [format "raw_mv = %.3f" [expr {1e3 * $normal_threshold}]]
puts [format "scaling_mv = %.3f" [expr {1e3 * $shift * (1 - $v_trip / $v_wake)}]]
puts [format "mode_gap_mv = %.3f" [expr {1e3 * ($normal_threshold - $calibration_threshold)}]]
puts [format "vref_hold_mv = %.3f" [expr {1e3 * $hold_worst}]]
puts [format "shift_mv = %.3f" [expr {1e3 * $shift}]]
puts [format "trim_code = %d" $code]
