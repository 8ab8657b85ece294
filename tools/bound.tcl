#!/usr/bin/env tclsh
# tclsh tools/bound.tcl OUT.md -trips RUNS ... -blocks RUNS ... ?-like CORNER=CORNER ...?
# Trip bound |nominal trip - 1.62 V| + 4 sigma(Vos) |1 - V_trip/V_wake| C_X/C_A
# for every nominal monitor run under the -trips folders, with sigma(Vos) from
# the offset runs' raw_mv and C_X/C_A from the ratio runs' step_k under the
# -blocks folders at the same corner. -like names the corner whose block runs
# stand in for a corner that has none. The monitor's mismatch samples under
# the -trips folders are listed against the window.

set bound_limit_mv 81.0
set trip_target_v 1.62
set window_low_v 1.539
set window_high_v 1.701

proc fail {message} {
    puts stderr "bound: $message"
    exit 1
}

package require math::statistics
source [file join [file dirname [info script]] runlog.tcl]

# Corner, temperature and supply of one run, from the title line of its deck.
proc run_conditions {folder} {
    set path [file join $folder run.sp]
    if {![file readable $path]} { fail "$folder has no run.sp" }
    set handle [open $path]
    set title [gets $handle]
    close $handle
    if {![regexp {^\* run at \w+, ([0-9.]+) V, (-?[0-9.]+) C} $title -> vdd temp]} {
        fail "$path: no supply and temperature in its title line: $title"
    }
    return [list $vdd $temp]
}

proc split_name {name} {
    if {![regexp {^(.+?)(?:_temp_[^_]+)?(?:_vdd_[^_]+)?(_sample_\d+)?$} $name -> corner sample]} {
        fail "run folder $name is not a corner name"
    }
    return [list $corner [regsub {^_sample_} $sample ""]]
}

# Every run of one bench under the folders, as corner, sample and folder.
proc runs_of {folders bench} {
    set found {}
    foreach runs $folders {
        if {![file isdirectory $runs]} { fail "no folder $runs" }
        foreach folder [lsort [glob -nocomplain -type d [file join $runs spec $bench *]]] {
            lassign [split_name [file tail $folder]] corner sample
            lappend found [list $corner $sample $folder]
        }
    }
    return $found
}

proc figure_of {folder figure} {
    set figures [run_figures $folder]
    if {![dict exists $figures $figure]} { fail "$folder printed no $figure" }
    return [dict get $figures $figure]
}

proc sigma {values} {
    if {[llength $values] < 2} { fail "fewer than two values for a sigma" }
    return [::math::statistics::stdev $values]
}

proc mean {values} {
    if {[llength $values] == 0} { fail "no values for a mean" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc parse_arguments {argv} {
    if {[llength $argv] < 5} { fail "usage: bound.tcl OUT.md -trips RUNS ... -blocks RUNS ... ?-like CORNER=CORNER ...?" }
    set options [dict create out [lindex $argv 0] trips {} blocks {} like {}]
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            -trips { dict lappend options trips $value }
            -blocks { dict lappend options blocks $value }
            -like {
                if {![regexp {^(\w+)=(\w+)$} $value -> corner stand_in]} { fail "-like takes CORNER=CORNER, not $value" }
                dict set options like [dict merge [dict get $options like] [dict create $corner $stand_in]]
            }
            default { fail "unknown option $option" }
        }
    }
    if {$value eq ""} { fail "option $option has no value" }
    if {[llength [dict get $options trips]] == 0 || [llength [dict get $options blocks]] == 0} {
        fail "both -trips and -blocks are needed"
    }
    return $options
}

proc main {argv} {
    global bound_limit_mv trip_target_v window_low_v window_high_v
    set options [parse_arguments $argv]

    # BLOCK FIGURES BY CORNER
    set raws [dict create]
    foreach run [runs_of [dict get $options blocks] offset] {
        lassign $run corner sample folder
        if {$sample ne ""} { dict lappend raws $corner [figure_of $folder raw_mv] }
    }
    set ratios [dict create]
    foreach run [runs_of [dict get $options blocks] ratio] {
        lassign $run corner sample folder
        dict lappend ratios $corner [figure_of $folder step_k]
    }
    if {[dict size $raws] == 0} { fail "no offset samples under the -blocks folders" }
    if {[dict size $ratios] == 0} { fail "no ratio runs under the -blocks folders" }

    # CASES
    set cases {}
    set samples {}
    set seen [dict create]
    foreach run [runs_of [dict get $options trips] monitor] {
        lassign $run corner sample folder
        lassign [run_conditions $folder] wake temp
        set label [format "%s, %g C, woken at %g V" $corner $temp $wake]
        set trip [figure_of $folder trip_v]
        if {$sample ne ""} {
            lappend samples [list $label $sample $trip [figure_of $folder wrong_decisions]]
            continue
        }
        if {[dict exists $seen $label]} { fail "two nominal runs of $label" }
        dict set seen $label 1
        set source $corner
        if {[dict exists $options like $corner]} { set source [dict get $options like $corner] }
        if {![dict exists $raws $source]} { fail "no offset samples at $source for $label" }
        if {![dict exists $ratios $source]} { fail "no ratio runs at $source for $label" }
        set sigma_mv [sigma [dict get $raws $source]]
        set gain [expr {1.0 / [mean [dict get $ratios $source]]}]
        set error_mv [expr {1e3 * abs($trip - $trip_target_v)}]
        set scaling [expr {abs(1.0 - $trip / $wake)}]
        set term_mv [expr {4.0 * $sigma_mv * $scaling * $gain}]
        lappend cases [list $label $source $wake $trip $error_mv $sigma_mv $gain $scaling $term_mv [expr {$error_mv + $term_mv}]]
    }
    if {[llength $cases] == 0} { fail "no nominal monitor run under the -trips folders" }

    # BOUND TABLE
    set lines [list "| Case | Spread from | Wake V | Nominal trip V | Trip error mV | sigma(Vos) mV | C_X/C_A | 1 - V_trip/V_wake | 4 sigma term mV | Bound mV |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    set worst ""
    foreach case $cases {
        lassign $case label source wake trip error_mv sigma_mv gain scaling term_mv bound_mv
        lappend lines [format "| %s | %s | %.2f | %.4f | %.1f | %.2f | %.2f | %.3f | %.1f | %.1f |" \
            $label $source $wake $trip $error_mv $sigma_mv $gain $scaling $term_mv $bound_mv]
        if {$worst eq "" || $bound_mv > [lindex $worst 9]} { set worst $case }
    }
    set worst_mv [lindex $worst 9]
    set verdict [expr {$worst_mv <= $bound_limit_mv ? "within" : "over"}]
    lappend lines "" [format "The largest bound is %.1f mV, for %s, %s the %.0f mV bound." \
        $worst_mv [lindex $worst 0] $verdict $bound_limit_mv]

    # MISMATCH SAMPLES
    set outside 0
    if {[llength $samples] > 0} {
        lappend lines "" "| Case | Sample | Trip V | Wrong decisions | In the window |" "|---|---|---|---|---|"
        foreach sample [lsort -index 1 -integer $samples] {
            lassign $sample label number trip wrong
            set inside [expr {$trip >= $window_low_v && $trip <= $window_high_v}]
            if {!$inside} { incr outside }
            lappend lines [format "| %s | %d | %.4f | %d | %s |" $label $number $trip $wrong [expr {$inside ? "yes" : "no"}]]
        }
        lappend lines "" [format "%d of %d samples trip outside %.3f V to %.3f V." \
            $outside [llength $samples] $window_low_v $window_high_v]
    }

    set handle [open [dict get $options out] w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
    puts [format "bound_worst_mv = %.1f" $worst_mv]
    puts [format "samples_outside = %d" $outside]
}

if {![info exists bound_library]} { main $argv }
