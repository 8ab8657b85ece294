#!/usr/bin/env tclsh
# tclsh tools/units.tcl NAME TOP BOTTOM COUNT ?FIRST?
# Types out COUNT unit MIM capacitors (2 um by 2 um) as separate instances
# NAME<FIRST> ... between TOP and BOTTOM, one line each, for pasting into a cell.

if {[llength $argv] < 4 || [llength $argv] > 5} {
    puts stderr "usage: units.tcl NAME TOP BOTTOM COUNT ?FIRST?"
    exit 2
}
lassign $argv name top bottom count first
if {$first eq ""} { set first 0 }
if {![string is integer -strict $count] || $count < 1 || ![string is integer -strict $first]} {
    puts stderr "units.tcl: COUNT and FIRST must be integers, COUNT at least 1"
    exit 2
}
for {set index $first} {$index < $first + $count} {incr index} {
    puts "$name$index $top $bottom sky130_fd_pr__cap_mim_m3_1 W=2 L=2"
}
