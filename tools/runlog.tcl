# tools/runlog.tcl
# Reader of the figures of one run folder that signoff sim leaves: the
# "name = value" lines of the deck's log (run.log) and of its post script's log
# (post.log). Sourced by tools/crossings.tcl and tools/spread.tcl, each of which
# defines its own fail procedure first. A figure that is not a number fails.
proc run_figures {folder} {
    set found [dict create]
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file readable $path]} continue
        set handle [open $path]
        foreach line [split [read $handle] \n] {
            if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
                if {![string is double -strict $value]} { fail "$path: $name is not a number: $value" }
                dict set found $name $value
            }
        }
        close $handle
    }
    return $found
}
