#!/usr/bin/env tclsh

# OPTIONS
set root [file normalize [file join [file dirname [info script]] ..]]
set cellFile [file join $root cells ref3t.spice]
set outDir [file join $root runs refsweep]
set buildDir [file join $root build refsweep]
foreach {option value} $argv {
    switch -- $option {
        -cell { set cellFile [file normalize $value] }
        -out { set outDir [file normalize $value] }
        -build { set buildDir [file normalize $value] }
        default { puts stderr "usage: tclsh tools/refsweep.tcl ?-cell FILE? ?-out DIR? ?-build DIR?"; exit 2 }
    }
}

proc fail {message} {
    puts stderr "refsweep: $message"
    exit 1
}

# TOOLS AND KIT
if {[auto_execok ngspice] eq ""} { fail "ngspice not found" }
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
if {![file isdirectory $combined]} { fail "no combined models under $combined" }
if {![file readable $cellFile]} { fail "cannot read $cellFile" }

# The passives follow the process as in the signoff corners (ss with res and cap high, ff low).
set passives {ss high tt nom ff low}
set rescap {high high nom typical low low}

proc header {process} {
    global combined passives rescap
    set class [dict get $passives $process]
    set mix [dict get $rescap $class]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file [list parameters_fet_$process parameters_res_$class parameters_cap_$class \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $combined continuous $file.spice]"
    }
    lappend lines ".include [file join $combined corners $process.spice]"
    lappend lines ".include [file join $combined corners $process specialized_cells.spice]"
    lappend lines ".include [file join $combined rescap res_${mix}__cap_$mix.spice]"
    lappend lines ".include [file join $combined rescap res_${mix}__cap_${mix}__lin.spice]"
    foreach line $lines {
        if {[regexp {^\.include (.*)$} $line -> path] && ![file readable $path]} { fail "missing model file $path" }
    }
    return [join $lines \n]
}

# DEVICE NAMES
# The operating point is read by instance, so the kit model behind M1, M2 and M3 comes from the cell.
set models {}
set handle [open $cellFile]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\s*x(m[123])\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)} $line -> device model]} {
        dict set models [string tolower $device] $model
    }
}
close $handle
foreach device {m1 m2 m3} {
    if {![dict exists $models $device]} { fail "no X[string toupper $device] in $cellFile" }
}

proc probe {device parameter} {
    global models
    return "@m.xref.x$device.m[dict get $models $device]\[$parameter\]"
}

# DECKS
set points {}
foreach process {ss tt ff} {
    foreach temp {0 27 85} { lappend points [list $process $temp 1.8] }
}
lappend points {tt 27 1.4} {tt 27 1.95}

# The least current (start-up) and the most (weak inversion of M1 and M2) are at the supply ends.
lappend points {ss 0 1.4} {ff 85 1.95}

# START-UP FILE
# The kit's devices with nf > 1 need ngspice's HSPICE compatibility mode, as in the signoff runs.
file mkdir $buildDir
set handle [open [file join $buildDir .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $handle
set env(SPICE_USERINIT_DIR) $buildDir

set decks {}
foreach point $points {
    lassign $point process temp vdd
    set name "${process}_${temp}c_[string map {. v} $vdd]"
    set deck [file join $buildDir $name.sp]
    set handle [open $deck w]
    puts $handle "* ref3t operating point at $process, $temp C, $vdd V"
    puts $handle [header $process]
    puts $handle ".temp $temp"
    puts $handle ".include $cellFile"
    puts $handle "vsupply vdd 0 $vdd"
    puts $handle "vpd pd 0 0"
    puts $handle "xref vdd 0 pd vref ref3t"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "op"
    puts $handle "let vref_mv = v(vref)*1000"
    puts $handle "let im3_na = [probe m3 id]*1e9"
    puts $handle "let margin_m1_mv = ([probe m1 vth] - [probe m1 vgs])*1000"
    puts $handle "let margin_m2_mv = ([probe m2 vth] - [probe m2 vgs])*1000"
    foreach figure {vref_mv im3_na margin_m1_mv margin_m2_mv} {
        puts $handle "echo \"$figure = \$&$figure\""
    }
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    lappend decks [list $point $deck [file join $buildDir $name.log]]
}

# RUNS
# Two ngspice processes at a time, each on one thread. The runs start in the build folder,
# so whatever ngspice writes stays there.
cd $buildDir
set pending $decks
set running 0
set failures {}

proc launch {} {
    global pending running
    while {$running < 2 && [llength $pending]} {
        set job [lindex $pending 0]
        set pending [lrange $pending 1 end]
        lassign $job point deck log
        set channel [open "|ngspice -b [list $deck] 2>@1" r]
        fconfigure $channel -blocking 0
        set output [open $log w]
        fileevent $channel readable [list collect $channel $output $deck]
        incr running
    }
}

proc collect {channel output deck} {
    global running failures done
    puts -nonewline $output [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { lappend failures "$deck: $message" }
    close $output
    incr running -1
    launch
    if {$running == 0} { set done 1 }
}

launch
vwait done
if {[llength $failures]} { fail "ngspice failed: [join $failures {; }]" }

# RESULTS
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set rows {}
foreach job $decks {
    lassign $job point deck log
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -nocase {error|singular|timestep too small|no convergence} $text line]} {
        fail "$log reports '$line'"
    }
    set row $point
    foreach figure {vref_mv im3_na margin_m1_mv margin_m2_mv} {
        if {![regexp -line "^$figure = (\\S+)\\s*\$" $text -> value]} { fail "$log has no $figure" }
        if {![regexp "^$number\$" $value] || ![string is double -strict $value]} {
            fail "$log: cannot read $figure '$value'"
        }
        lappend row $value
    }
    lappend rows $row
}

file mkdir $outDir
set csv [open [file join $outDir refsweep.csv] w]
puts $csv "process,temp_c,vdd_v,vref_mv,im3_na,margin_m1_mv,margin_m2_mv"
puts [format "%-8s %6s %6s %9s %10s %10s %10s" process temp_c vdd_v vref_mv im3_na m1_mv m2_mv]
foreach row $rows {
    lassign $row process temp vdd vref current margin1 margin2
    puts $csv [join [list $process $temp $vdd [format %.2f $vref] [format %.4g $current] \
        [format %.1f $margin1] [format %.1f $margin2]] ,]
    puts [format "%-8s %6s %6s %9.2f %10.4g %10.1f %10.1f" $process $temp $vdd $vref $current $margin1 $margin2]
}
close $csv

set version [lindex [regexp -inline -line {ngspice-\S+} [exec ngspice --version]] 0]
if {$version eq ""} { fail "cannot read the ngspice version" }
set record [open [file join $outDir run.txt] w]
puts $record "command: tclsh tools/refsweep.tcl[expr {[llength $argv] ? " $argv" : ""}]"
puts $record "date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
puts $record "simulator: $version, one thread, ngbehavior=hsa, models from $combined"
puts $record "cell: [file tail $cellFile]"
close $record

# SUMMARY
set corner {}
foreach row [lrange $rows 0 8] { lappend corner [lindex $row 3] }
set corner [lsort -real $corner]
set typical [lindex $rows 4 3]
set low [lindex $corner 0]
set high [lindex $corner end]
set spread [expr {50.0 * ($high - $low) / $typical}]
set slope [expr {([lindex $rows 10 3] - [lindex $rows 9 3]) / (1.95 - 1.4)}]
set leastCurrent [lindex $rows 11 4]
set mostCurrent [lindex $rows 12 4]
set margin [expr {min([lindex $rows 12 5], [lindex $rows 12 6])}]
puts [format "vref_tt_mv = %.2f" $typical]
puts [format "vref_spread_pct = %.2f" $spread]
puts [format "vref_low_mv = %.2f" $low]
puts [format "vref_high_mv = %.2f" $high]
puts [format "vref_supply_mv_per_v = %.2f" $slope]
puts [format "im3_tt_na = %.4g" [lindex $rows 4 4]]
puts [format "im3_least_na = %.4g" $leastCurrent]
puts [format "im3_most_na = %.4g" $mostCurrent]
puts [format "weak_inversion_margin_mv = %.1f" $margin]
