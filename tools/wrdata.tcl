# tools/wrdata.tcl
# Reader of the tables that ngspice's wrdata writes: one time/value pair of
# columns for each saved vector, in the order that the deck names them.
# Sourced by the bench measurements and the plots, each of which defines its
# own fail procedure first.

# The table's path: the one argument, or FILE in the run folder that signoff
# names in SIGNOFF_DIR.
proc table_path {script file} {
    global argv
    if {[llength $argv] > 1} { fail "usage: $script \[$file\]" }
    if {[llength $argv] == 1} { return [lindex $argv 0] }
    if {[info exists ::env(SIGNOFF_DIR)]} { return [file join $::env(SIGNOFF_DIR) $file] }
    fail "no table given and SIGNOFF_DIR unset"
}

# Fills the global array column with a list per vector, and column(time), and
# returns the number of rows. ngspice writes a time point twice at some
# breakpoints, so time may repeat but never go back.
proc read_wrdata {path names} {
    upvar #0 column column
    array unset column
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set rows 0
    set line_number 0
    while {[gets $handle line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 * [llength $names]} {
            fail "line $line_number has [llength $fields] fields"
        }
        foreach field $fields {
            if {![string is double -strict $field]} { fail "line $line_number: '$field' is not a number" }
        }
        set time [lindex $fields 0]
        if {$rows > 0 && $time < [lindex $column(time) end]} {
            fail "line $line_number: time goes back"
        }
        lappend column(time) $time
        set index 1
        foreach name $names {
            lappend column($name) [lindex $fields $index]
            incr index 2
        }
        incr rows
    }
    close $handle
    if {$rows < 10} { fail "only $rows rows in $path" }
    return $rows
}

proc value {name row} {
    upvar #0 column column
    return [lindex $column($name) $row]
}

# A logic level: above half of VDD at the same row.
proc high {name row} {
    return [expr {[value $name $row] > 0.5 * [value vdd $row]}]
}
