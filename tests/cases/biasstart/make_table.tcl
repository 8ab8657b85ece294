#!/usr/bin/env tclsh
# tclsh make_table.tcl OUT.csv ?option value ...?
# Writes a biasstart table in the column pairs of benches/biasstart.sp. VDD
# ramps from 0 V, PB follows VDD less 20 mV until the bias turns on at -on,
# then approaches the operating point with the time constant -tau. Times in us.

array set option {
    -supply 1.8 -ramp 1.0 -pd_fall 0 -on 2.0 -tau 3.0 -drop 1.0 -op_drop 1.0
    -span 100.0 -start 0.0 -garble 0
}
set out_path [lindex $argv 0]
array set option [lrange $argv 1 end]

set step 0.05
set supply $option(-supply)
set target [expr {$supply - $option(-op_drop)}]
set end [expr {max($option(-ramp), $option(-pd_fall)) + $option(-span)}]

set handle [open $out_path w]
set rows [expr {int($end / $step)}]
for {set row 0} {$row <= $rows} {incr row} {
    set t [expr {$row * $step}]
    set vdd [expr {$t < $option(-ramp) ? $option(-start) + ($supply - $option(-start)) * $t / $option(-ramp) : $supply}]
    set pd [expr {$t < $option(-pd_fall) ? $vdd : 0.0}]
    if {$option(-on) eq "never" || $t < $option(-on)} {
        set pb [expr {max(0.0, $vdd - 0.02)}]
    } else {
        # running: VDD less the drop, which settles from 20 mV towards -drop
        set drop [expr {$option(-drop) + (0.02 - $option(-drop)) * exp(-($t - $option(-on)) / $option(-tau))}]
        set pb [expr {$vdd - $drop}]
    }
    set time [expr {$t * 1e-6}]
    set fields {}
    foreach value [list $vdd $pd $pb $target] {
        lappend fields [format %.6e $time] [format %.9e $value]
    }
    if {$option(-garble) && $row == 20} { lset fields 5 "nan(x)" }
    puts $handle [join $fields " "]
}
close $handle
