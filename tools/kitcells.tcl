#!/usr/bin/env tclsh
# tclsh tools/kitcells.tcl OUT.toml FILE ...
# Lists every sky130_fd_sc_hd cell named in the given netlists and decks as a
# [[cell]] entry simulated from the kit's layout, extracted.

if {[llength $argv] < 2} {
    puts stderr "usage: kitcells.tcl OUT.toml FILE ..."
    exit 2
}
set names {}
foreach path [lrange $argv 1 end] {
    if {[catch {open $path} handle]} {
        puts stderr "kitcells: cannot read $path"
        exit 1
    }
    foreach name [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $handle]] {
        lappend names $name
    }
    close $handle
}
if {$names eq ""} {
    puts stderr "kitcells: no kit cell found"
    exit 1
}

set handle [open [lindex $argv 0] w]
puts $handle "# Written by tools/kitcells.tcl from the synthesised logic, the cells and the benches (make kitcells)."
puts $handle "# The kit's cells come with no junction areas in their SPICE, so each is simulated from the kit's layout."
foreach name [lsort -unique $names] {
    puts $handle "\n\[\[cell\]\]\nname = \"$name\"\nparasitics = \"c\""
}
close $handle
