#!/usr/bin/env tclsh
# Usage: tclsh tools/noisetable.tcl RUNFOLDER..., each a refnoise run folder with run.log and refnoise.op

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "noisetable: $message"
    exit 1
}

if {$argc == 0} {
    fail "usage: tclsh tools/noisetable.tcl RUNFOLDER..."
}

# READ EVERY RUN FIRST
set rows {}
foreach folder $argv {
    set log [file join $folder run.log]
    if {[catch {open $log r} channel]} {
        fail "cannot read $log"
    }
    set text [read $channel]
    close $channel
    set bench [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(vn_uv|fp_hz) = (\S+)$} $line -> figure value]} {
            if {[dict exists $bench $figure]} {
                fail "$log gives $figure twice"
            }
            if {![string is double -strict $value] || $value <= 0} {
                fail "$log: $figure = $value is not a positive number"
            }
            dict set bench $figure $value
        }
    }
    foreach figure {vn_uv fp_hz} {
        if {![dict exists $bench $figure]} {
            fail "$log gives no $figure"
        }
    }
    if {[catch {exec tclsh [file join $root tools noise.tcl] [file join $folder refnoise.op]} output]} {
        fail "tools/noise.tcl failed on $folder: $output"
    }
    set tool [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set tool $figure $value
        }
    }
    lappend rows [list [file tail [file normalize $folder]] $tool $bench]
}

# TABLE
puts "| Run | f_P tool (Hz) | f_P .noise (Hz) | Thermal (uV) | Flicker (uV) | Total tool (uV) | .noise (uV) | Tool / .noise | Largest |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach row $rows {
    lassign $row name tool bench
    puts [format "| %s | %.4g | %.4g | %.2f | %.2f | %.2f | %.2f | %.3f | %s |" $name \
        [dict get $tool fp_hz] [dict get $bench fp_hz] [dict get $tool thermal_uv] [dict get $tool flicker_uv] \
        [dict get $tool total_uv] [dict get $bench vn_uv] [expr {[dict get $tool total_uv]/[dict get $bench vn_uv]}] \
        [dict get $tool largest]]
}
