#!/usr/bin/env tclsh
# tclsh make_table.tcl OUT.csv ?option value ...?
# Writes an offset-bench table of an ideal comparator with input offset
# -offset (mV: DEC is 1 while X - INN is below it) after a search that left
# the shift -shift (mV) on X, at eight rows per clock cycle.

array set option {-offset 3.0 -shift 2.5 -code 5 -ready yes -garble 0 -repeat 0 -backwards 0 -start_low 0}
set out_path [lindex $argv 0]
array set option [lrange $argv 1 end]

set t_ramp 110.0
set t_end 152.0
set step 0.125
set vdd 1.8
set vref 0.15

set handle [open $out_path w]
set dec 0
set rows [expr {int($t_end / $step)}]
for {set row 0} {$row <= $rows} {incr row} {
    set t [expr {$row * $step}]
    set phase [expr {$t - floor($t)}]
    set cycle_start [expr {floor($t - 0.5) + 0.5}]
    set perturbation [expr {$cycle_start < $t_ramp ? 0.0 : -4e-3 + 0.2e-3 * ($cycle_start - $t_ramp)}]
    set x [expr {$phase >= 0.5 ? $vref + 1e-3 * $option(-shift) + $perturbation : $vref}]
    set inn $vref
    set ph_cmp [expr {$phase >= 0.625 && $phase < 0.875 ? $vdd : 0.0}]
    if {$phase == 0.625} {
        set dec [expr {($x - $inn < 1e-3 * $option(-offset)) && !$option(-start_low)}]
    }
    set ready [expr {$option(-ready) eq "yes" && $t >= 72.0}]

    set magnitude [expr {abs($option(-code))}]
    set values [list $vdd [expr {$t >= $t_ramp ? 1 : 0}] [expr {$ready ? $vdd : 0.0}] $ph_cmp \
        [expr {$dec ? $vdd : 0.0}] $x $inn $vref [expr {$option(-code) > 0 ? $vdd : 0.0}]]
    foreach weight {16 8 4 2 1} {
        lappend values [expr {$magnitude & $weight ? $vdd : 0.0}]
    }
    set line {}
    foreach value $values {
        append line [format " %.6e %.6e" [expr {$t * 1e-6}] $value]
    }
    if {$option(-garble) && $row == 50} { set line [lrange $line 0 end-1] }
    puts $handle $line
    if {$option(-repeat) && $row == 60} { puts $handle $line }
    if {$option(-backwards) && $row == 70} { puts $handle $previous_line }
    set previous_line $line
}
close $handle
