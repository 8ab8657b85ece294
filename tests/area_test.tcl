#!/usr/bin/env tclsh
# tclsh tests/area_test.tcl
# Known-answer cases for tools/area.tcl on tests/cases/area.

set bench area
source [file join [file dirname [info script]] harness.tcl]
set cases_folder [file join $root tests cases area]
set netlist [file join $cases_folder good.spice]
set lef [file join $cases_folder cells.lef]

# Runs tools/area.tcl, whose figures are named CELL.FIGURE
proc run {arguments} {
    global root
    set status [catch {exec tclsh [file join $root tools area.tcl] {*}$arguments 2>@1} output]
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^([\w.]+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

# OUTLINES
# Each 1/1 device is 1.6 um by 2.0 um, the five fingers of wide 2.6 um by 8.0 um,
# the MIM plate 2 um by 3 um, and the inverter 1.38 um by 2.72 um.
set figures [run [list -lef $lef top wide -- $netlist]]
expect outlines $figures status 0 0
expect outlines $figures top.mos_um2 6.35 6.45
expect outlines $figures top.mim_um2 5.95 6.05
expect outlines $figures top.kit_um2 3.70 3.80
expect outlines $figures wide.mos_um2 20.75 20.85
expect outlines $figures top.estimate_um2 absent absent

# MARGINS
# pair drawn at 2 (2.6 um by 3.0 um) fits a margin of 1 um; top's plate then
# takes what is left of its drawn area, 12 um2 more, which a margin of 1 um gives.
set figures [run [list -lef $lef -drawn pair=15.6 -drawn top=31.35 top -- $netlist]]
expect margins $figures status 0 0
expect margins $figures mos_margin_um 0.999 1.001
expect margins $figures mim_margin_um 0.999 1.001
expect margins $figures top.estimate_um2 31 32

# BAD INPUT
foreach {case arguments} [list \
    garbled [list garbled -- $netlist] \
    no_length [list no_length -- $netlist] \
    unknown_kit [list -lef $lef unknown_kit -- $netlist] \
    no_lef [list top -- $netlist] \
    empty [list empty -- $netlist] \
    no_cell [list missing -- $netlist] \
    no_netlist [list top -- [file join $cases_folder missing.spice]] \
    bad_drawn [list -drawn pair=big top -- $netlist] \
    too_small [list -lef $lef -drawn pair=1.0 top -- $netlist] \
] {
    set figures [run $arguments]
    expect $case $figures status 1 1
    expect $case $figures top.mos_um2 absent absent
}

puts "area measurement: $cases checks, $failures failures"
exit [expr {$failures > 0}]
