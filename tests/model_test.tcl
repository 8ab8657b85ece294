#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests model]
set cases [file join $root tests cases model]
file mkdir $work
set failures 0
set checks 0

# Each case runs in a tclsh of its own, because the tool exits on a failure.
proc run_snippet {snippet} {
    global root
    set script "set model_library 1\nsource [list [file join $root tools model.tcl]]\n$snippet"
    set status [catch {exec tclsh << $script 2>@1} output]
    return [list $status $output]
}

proc near {name value low high} {
    global failures checks
    incr checks
    if {!([string is double -strict $value] && $value >= $low && $value <= $high)} {
        puts "FAIL $name: $value, expected $low to $high"
        incr failures
    }
}

proc expect_fails {name snippet pattern} {
    global failures checks
    incr checks
    lassign [run_snippet $snippet] status output
    if {$status == 0 || ![regexp -- $pattern $output]} {
        puts "FAIL $name: expected a failure like '$pattern', got status $status: $output"
        incr failures
    }
}

proc table {name options} {
    global work cases
    set path [file join $work $name.csv]
    exec tclsh [file join $cases make_table.tcl] $path {*}$options
    return $path
}

proc figures_of {path} {
    lassign [run_snippet "dict for {name value} \[block_figures [list $path]\] { puts \"\$name = \$value\" }"] status output
    if {$status != 0} { return [dict create status $status output $output] }
    set found [dict create status 0]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.+)$} $line -> name value]} { dict set found $name $value }
    }
    return $found
}

# BLOCK FIGURES, POSITIVE WAKE OFFSET
# Offsets of 3 mV and -2 mV and unequal arrays, so a swapped array, sign or
# factor of 2 moves a figure far outside its window.
set figures [figures_of [table good {}]]
if {[dict get $figures status] != 0} {
    puts "FAIL good: [dict get $figures output]"
    incr failures
} else {
    near vdd_wake [dict get $figures vdd_wake] 1.7999 1.8001
    near vdd_trip [dict get $figures vdd_trip] 1.6199 1.6201
    near vref [dict get $figures vref] 0.14369 0.14371
    near ratio [dict get $figures ratio] 0.08839 0.08841
    near lsb_positive [dict get $figures lsb_positive] 1.739e-3 1.741e-3
    near lsb_negative [dict get $figures lsb_negative] 1.789e-3 1.791e-3
    near half_down [dict get $figures half_down] 0.929e-3 0.931e-3
    near half_up [dict get $figures half_up] 0.899e-3 0.901e-3
    near lsb_positive_trip [dict get $figures lsb_positive_trip] 1.739e-3 1.741e-3
    near offset_wake [dict get $figures offset_wake] 0.0029 0.0031
    near offset_trip [dict get $figures offset_trip] -0.0021 -0.0019
    near wake_step [dict get $figures wake_step] 0.0 0.0001
    near bit_positive0 [lindex [dict get $figures bit_positive] 0] 1.739e-3 1.741e-3
    near bit_negative4 [lindex [dict get $figures bit_negative] 4] 28.63e-3 28.65e-3
}

# BIT STEPS APART FROM THE FULL SCALE
# Bit 0 of the positive array 15% larger than a 31st of the full scale, and
# bit 3 of the negative one 10% smaller.
set figures [figures_of [table bits {-bits_positive {2.0e-3 3.48e-3 6.96e-3 13.92e-3 27.84e-3}
    -bits_negative {1.79e-3 3.58e-3 7.16e-3 12.89e-3 28.64e-3}}]]
if {[dict get $figures status] != 0} {
    puts "FAIL bits: [dict get $figures output]"
    incr failures
} else {
    near bits_positive0 [lindex [dict get $figures bit_positive] 0] 1.999e-3 2.001e-3
    near bits_positive1 [lindex [dict get $figures bit_positive] 1] 3.479e-3 3.481e-3
    near bits_negative3 [lindex [dict get $figures bit_negative] 3] 12.889e-3 12.891e-3
}

# NEGATIVE WAKE OFFSET, POSITIVE AT THE TRIP
set figures [figures_of [table swapped {-offset_wake -0.00403 -offset_trip 0.0015 -base -0.0003}]]
if {[dict get $figures status] != 0} {
    puts "FAIL swapped: [dict get $figures output]"
    incr failures
} else {
    near offset_wake_negative [dict get $figures offset_wake] -0.0041 -0.0039
    near offset_trip_positive [dict get $figures offset_trip] 0.0014 0.0016
}

# BROKEN TABLES
expect_fails missing "block_figures [list [file join $work missing.csv]]" {cannot read}
expect_fails garbled "block_figures [list [table garbled {-garble 1}]]" {not a number}
expect_fails no_firing "block_figures [list [table no_firing {-drop_cycle 2}]]" {no firing in cycle 2}
expect_fails disagree "block_figures [list [table disagree {-disagree 16}]]" {disagree}
expect_fails wrong_way "block_figures [list [table wrong_way {-lsb_positive -1.7e-3}]]" {wrong way}
expect_fails bit_wrong_way "block_figures [list [table bit_wrong_way {-bits_negative {1.79e-3 -3.58e-3 7.16e-3 14.32e-3 28.64e-3}}]]" {bit 1 moves X the wrong way}

# THRESHOLD OF A SEARCH
# Decisions in both orders: the threshold is the same whichever firing comes first.
foreach {name records} {
    rising {{cycle 6 x 0.101 inn 0.1 dec 1 window 1} {cycle 7 x 0.103 inn 0.1 dec 0 window 1}}
    falling {{cycle 6 x 0.103 inn 0.1 dec 0 window 1} {cycle 7 x 0.101 inn 0.1 dec 1 window 1}}
} {
    lassign [run_snippet "puts \[lindex \[threshold [list $records] 6 7\] 0\]"] status output
    near threshold_$name $output 0.00199 0.00201
}
expect_fails unbracketed {threshold {{cycle 6 x 0.101 inn 0.1 dec 1 window 1} {cycle 7 x 0.102 inn 0.1 dec 1 window 1}} 6 7} {bracket}

# COMPARISON
lassign [run_snippet {puts [trip_error_mv 1.6185 1.6215]}] status output
near error_model_low $output 2.99 3.01
lassign [run_snippet {puts [trip_error_mv 1.6215 1.6185]}] status output
near error_model_high $output 2.99 3.01
expect_fails no_trip {trip_error_mv "" 1.62} {not a supply}
expect_fails garbled_figure {printed "trip_v = 1.6x"} {not a number}

# DECKS
# The block deck must hold the monitor's sample: the same instances ahead of
# Xtop. A deck with one buffer ahead of Xtop moved must be told apart.
lassign [run_snippet "puts \[expr {\[instances_before_top [list [file join $root benches model_blocks.sp]]\] eq \[instances_before_top [list [file join $root benches monitor.sp]]\]}\]"] status output
near same_prefix $output 1 1
lassign [run_snippet "puts \[expr {\[instances_before_top [list [file join $cases reordered.sp]]\] eq \[instances_before_top [list [file join $root benches monitor.sp]]\]}\]"] status output
near reordered_prefix $output 0 0
expect_fails no_top "instances_before_top [list [file join $cases no_top.sp]]" {no Xtop}

# MODEL
# A raw offset of +10 mV and -10 mV at a 1.95 V wake: code +3 and -3, and the
# trip points (VREF + Vos - shift) C_X / C_A on the ramp's 1 mV grid. A shift
# of the wrong sign or unscaled by VDD moves the trip by more than 100 mV.
set image [file join $root build model_run.vvp]
foreach {name offset code trip} {
    positive 0.010 3 1.6445
    negative -0.010 -3 1.5945
} {
    incr checks
    set arguments [list +vref=0.144 +vref_noise=0 +ratio=0.0888 +lsb_positive=1.6e-3 +lsb_negative=1.6e-3 \
        +half_down=0.8e-3 +half_up=0.8e-3 +offset_wake=$offset +offset_trip=$offset +vdd_wake=1.95 +vdd_trip=1.62]
    lassign [run_snippet "set model \[run_model [list $arguments]\]; puts \"\[dict get \$model code\] \[dict get \$model trip_model_v\]\""] status output
    if {$status != 0 || [llength $output] != 2} {
        puts "FAIL model_$name: $output"
        incr failures
        continue
    }
    near model_code_$name [lindex $output 0] $code $code
    near model_trip_$name [lindex $output 1] [expr {$trip - 0.0001}] [expr {$trip + 0.0001}]
}
expect_fails model_missing_parameter {run_model {+vref=0.144}} {no \+vref_noise}

# A bit 0 twice as large as 2^0 LSB: at +10 mV the search keeps bit 1 and
# drops bit 0, so code +2 and the trip (VREF + Vos - 2 LSB V) / k at 1.6739 V,
# read within two steps of the ramp's 1 mV grid, where the LSB alone would
# give code +3 and 1.6445 V.
incr checks
set arguments [list +vref=0.144 +vref_noise=0 +ratio=0.0888 +lsb_positive=1.6e-3 +lsb_negative=1.6e-3 \
    +bit_positive0=3.2e-3 +half_down=0.8e-3 +half_up=0.8e-3 +offset_wake=0.010 +offset_trip=0.010 \
    +vdd_wake=1.95 +vdd_trip=1.62]
lassign [run_snippet "set model \[run_model [list $arguments]\]; puts \"\[dict get \$model code\] \[dict get \$model trip_model_v\]\""] status output
if {$status != 0 || [llength $output] != 2} {
    puts "FAIL model_bit_weight: $output"
    incr failures
} else {
    near model_code_bit_weight [lindex $output 0] 2 2
    near model_trip_bit_weight [lindex $output 1] 1.6719 1.6739
}

# BLOCK SPREADS
# Contributors at VDD referred back to the comparator by k = 0.0885: 11.3 mV
# of VREF is 1.000 mV, 2.26 mV of offset scaling at a 1.8 V wake is 2.000 mV
# of raw offset, 16.2 mV of ratio is 1%, and a 5 mV residual over 3 mV of
# quantisation leaves 0.354 mV unseen. At ss_cold the residual is below the
# quantisation, so nothing is unseen.
proc spread_snippet {body} {
    global root
    return "set model_spread_library 1\nsource [list [file join $root tools model_spread.tcl]]\n$body"
}
set spread_case [file join $cases spread.md]
lassign [run_snippet [spread_snippet "puts \[sigmas \[contributors [list $spread_case] tt\] 0.0885 1.8\]"]] status output
if {$status != 0 || [catch {dict get $output sigma_vref}]} {
    incr checks
    puts "FAIL spread_tt: $output"
    incr failures
} else {
    near sigma_vref [dict get $output sigma_vref] 0.9995e-3 1.0005e-3
    near sigma_offset [dict get $output sigma_offset] 1.999e-3 2.001e-3
    near sigma_ratio [dict get $output sigma_ratio] 0.00999 0.01001
    near sigma_unseen [dict get $output sigma_unseen] 0.353e-3 0.355e-3
}
lassign [run_snippet [spread_snippet "puts \[sigmas \[contributors [list $spread_case] ss_cold\] 0.0885 1.4\]"]] status output
if {$status != 0 || [catch {dict get $output sigma_unseen}]} {
    incr checks
    puts "FAIL spread_ss_cold: $output"
    incr failures
} else {
    near sigma_offset_ss_cold [dict get $output sigma_offset] 0.5627e-3 0.5637e-3
    near sigma_unseen_ss_cold [dict get $output sigma_unseen] 0.0 0.0
}
expect_fails spread_garbled [spread_snippet "contributors [list $spread_case] ff_hot"] {not a number}
expect_fails spread_no_row [spread_snippet "contributors [list $spread_case] sf_cold"] {no contributors row}
expect_fails spread_missing [spread_snippet "contributors [list [file join $work missing.md]] tt"] {cannot read}
expect_fails spread_no_scaling [spread_snippet "sigmas \[contributors [list $spread_case] tt\] 0.0885 1.62"] {no offset scaling}

puts "model measurement: $checks checks, $failures failures"
if {$failures > 0} { exit 1 }
