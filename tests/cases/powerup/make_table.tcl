#!/usr/bin/env tclsh
# tclsh make_table.tcl OUT.csv ?option value ...?
# Writes a powerup table of an ideal macro on the bench's supply plan, in the
# column pairs of benches/powerup.sp, at eight rows per clock cycle. Times in us.

array set option {
    -supply 1.8 -ready 90.0 -trip 1.62 -flag normal -code -1 -en yes
    -end 108.0 -ready_drop 0 -en_glitch 0 -garble 0
}
set out_path [lindex $argv 0]
array set option [lrange $argv 1 end]

set t_ramp 5.0
set t_step 100.0
set step 0.125

proc supply {t} {
    global option t_ramp t_step
    if {$t < $t_ramp} { return [expr {$option(-supply) * $t / $t_ramp}] }
    if {$t < $t_step} { return $option(-supply) }
    if {$t < $t_step + 1} { return [expr {$option(-supply) + (1.50 - $option(-supply)) * ($t - $t_step)}] }
    return 1.50
}

set code $option(-code)
set trims [list [expr {$code >= 0}]]
foreach weight {16 8 4 2 1} {
    lappend trims [expr {(abs($code) / $weight) % 2}]
}

set handle [open $out_path w]
set flag 0
set ready 0
set rows [expr {int($option(-end) / $step)}]
for {set row 0} {$row <= $rows} {incr row} {
    set t [expr {$row * $step}]
    set vdd [supply $t]
    set phase [expr {$t - floor($t)}]
    set clk [expr {$phase >= 0.5 ? $vdd : 0.0}]
    set en [expr {$option(-en) eq "yes" && $t >= $t_ramp ? $vdd : 0.0}]
    if {$option(-en_glitch) && $t < 0.25} { set en [expr {0.6 * $vdd}] }

    # READY and FLAG move on falling edges
    if {$row > 0 && $phase == 0.0} {
        if {$option(-ready) ne "never" && $t >= $option(-ready)} { set ready 1 }
        if {$option(-ready_drop) > 0 && $t == $option(-ready_drop)} { set ready 0 }
        if {$option(-ready_drop) > 0 && $t == $option(-ready_drop) + 1} { set ready 1 }
        set decision [expr {[supply [expr {$t - 0.5}]] < $option(-trip)}]
        switch -- $option(-flag) {
            normal { set flag [expr {$ready && $decision}] }
            high { set flag 1 }
            low { set flag 0 }
        }
    }

    set values [list $vdd $clk $en [expr {$ready * $vdd}] [expr {$flag * $vdd}]]
    foreach bit $trims { lappend values [expr {$bit * $vdd}] }
    set fields {}
    foreach value $values {
        lappend fields [format %.6e [expr {$t * 1e-6}]] [format %.6e $value]
    }
    if {$option(-garble) && $row == 100} { lset fields 3 "--" }
    puts $handle [join $fields " "]
}
close $handle
