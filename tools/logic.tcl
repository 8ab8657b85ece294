namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Each bench is compiled from its sources, run in Icarus, and read for
    # one count that it prints as "LABEL = N".
    variable benches {
        unknown_outputs {
            top atimon_cal_reset_tb
            sources {tests/logic/atimon_cal_reset_tb.sv rtl/atimon_cal.sv}
            label {reset unknown_outputs}
            plusargs {}
        }
        failures {
            top atimon_model_tb
            sources {tests/logic/atimon_model_tb.sv model/*.sv rtl/atimon_cal.sv}
            label {logic failures}
            plusargs {}
        }
    }
}

# COUNT READER
# Exactly one line must carry the label, with a whole number after it.
proc logic::count {text label} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "$label =*" $line]} {
            lappend values [string trim [string range $line [string length "$label ="] end]]
        }
    }
    if {[llength $values] == 0} {
        error "no line \"$label = N\""
    }
    if {[llength $values] > 1} {
        error "\"$label\" printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "\"$label = $value\" is not a count"
    }
    return [scan $value %d]
}

# SOURCES
# A pattern that matches no file fails, so that a missing model is never
# compiled away.
proc logic::sources {patterns} {
    variable root
    set files {}
    foreach pattern $patterns {
        set matches [lsort [glob -nocomplain -directory $root $pattern]]
        if {[llength $matches] == 0} {
            error "$pattern is missing"
        }
        lappend files {*}$matches
    }
    return $files
}

# COMPILE AND RUN
proc logic::run_bench {work name bench} {
    set files [sources [dict get $bench sources]]
    set image [file join $work $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -s [dict get $bench top] -o $image {*}$files 2>@1} output]} {
        error "compile failed\n$output"
    }
    if {[catch {exec vvp -n $image {*}[dict get $bench plusargs] 2>@1} output]} {
        error "run failed\n$output"
    }
    set log [open [file join $work $name.log] w]
    puts $log $output
    close $log
    return [count $output [dict get $bench label]]
}

# Returns the figures that were read and the errors of the benches that failed.
proc logic::run {work benches} {
    file mkdir $work
    set figures {}
    set errors {}
    dict for {figure bench} $benches {
        if {[catch {run_bench $work $figure $bench} value]} {
            lappend errors "$figure not read: $value"
        } else {
            lappend figures $figure $value
        }
    }
    return [list $figures $errors]
}

proc logic::main {} {
    variable root
    variable benches
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic]
    }
    lassign [run $work $benches] figures errors
    dict for {figure value} $figures {
        puts "$figure = $value"
    }
    foreach message $errors {
        puts stderr "logic: $message"
    }
    exit [expr {[llength $errors] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    logic::main
}
