#!/usr/bin/env tclsh
# tclsh tools/area.tcl [-lef FILE] [-drawn CELL=UM2 ...] CELL ... -- NETLIST ...
# Device areas of each CELL from its SPICE subcircuit and its children: MOS and
# resistor outlines, MIM plate area, and kit standard cells from their LEF size.
# A MOS outline is nf fingers of L plus 0.5 um of contacted diffusion, plus one
# more diffusion strip, by the finger width plus 0.6 um.
# With drawn cells and their extracted areas, it also estimates each CELL's
# drawn area by growing every device by a margin fitted on the drawn cells.

proc fail {message} {
    puts stderr "area: $message"
    exit 1
}

# ARGUMENTS
set lef ""
set drawn {}
set cells {}
set netlists {}
set in_netlists 0
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$in_netlists} {
        lappend netlists $word
    } elseif {$word eq "--"} {
        set in_netlists 1
    } elseif {$word eq "-lef"} {
        set lef [lindex $argv [incr index]]
    } elseif {$word eq "-drawn"} {
        set pair [lindex $argv [incr index]]
        if {![regexp {^(\w+)=([0-9.]+)$} $pair -> name area] || $area <= 0} {
            fail "-drawn wants CELL=UM2, not '$pair'"
        }
        dict set drawn $name $area
    } else {
        lappend cells $word
    }
}
if {[llength $cells] == 0 || [llength $netlists] == 0} {
    fail "usage: area.tcl \[-lef FILE\] \[-drawn CELL=UM2 ...\] CELL ... -- NETLIST ..."
}

# SUBCIRCUITS
# Each subcircuit is kept as its list of instance lines, continuations joined.
set subcircuits {}
foreach path $netlists {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set current ""
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";$"] 0]]
        set first [string tolower [lindex $line 0]]
        if {$first eq ".subckt"} {
            set current [lindex $line 1]
            dict set subcircuits $current {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match x* $first]} {
            dict lappend subcircuits $current $line
        }
    }
}

# KIT CELL SIZES
set kit_sizes {}
if {$lef ne ""} {
    if {[catch {open $lef} handle]} { fail "cannot read $lef" }
    set macro ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^MACRO\s+(\S+)} $line -> macro]} continue
        if {$macro ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> width height]} {
            dict set kit_sizes $macro [expr {$width * $height}]
            set macro ""
        }
    }
    close $handle
}

proc parameter {line name} {
    if {![regexp -nocase "\\m$name=(\\S+)" $line -> value]} { fail "no $name in: $line" }
    if {![string is double -strict $value] || $value <= 0} { fail "$name is not a positive number in: $line" }
    return $value
}

# DEVICES OF ONE CELL
# Returns {mos mim kit}: rectangles {width height} in um of the MOS and resistor
# outlines and of the MIM plates, and the kit cells' summed area, children included.
proc devices {cell} {
    global subcircuits kit_sizes
    if {![dict exists $subcircuits $cell]} { fail "no subcircuit $cell" }
    if {[llength [dict get $subcircuits $cell]] == 0} { fail "$cell has no devices" }
    set mos {}
    set mim {}
    set kit 0.0
    foreach line [dict get $subcircuits $cell] {
        set model ""
        foreach word [lrange $line 1 end] {
            if {[string first = $word] < 0} { set model $word }
        }
        if {[string match sky130_fd_pr__?fet* $model]} {
            set fingers 1
            if {[regexp -nocase {\mnf=} $line]} { set fingers [parameter $line nf] }
            set finger_width [expr {[parameter $line w] / $fingers}]
            lappend mos [list [expr {$finger_width + 0.6}] [expr {$fingers * ([parameter $line l] + 0.5) + 0.5}]]
        } elseif {[string match sky130_fd_pr__res* $model]} {
            lappend mos [list [expr {[parameter $line w] + 0.6}] [expr {[parameter $line l] + 1.0}]]
        } elseif {[string match sky130_fd_pr__cap_mim* $model]} {
            lappend mim [list [parameter $line w] [parameter $line l]]
        } elseif {[string match sky130_fd_sc_* $model]} {
            if {![dict exists $kit_sizes $model]} { fail "no LEF size for $model" }
            set kit [expr {$kit + [dict get $kit_sizes $model]}]
        } else {
            lassign [devices $model] child_mos child_mim child_kit
            lappend mos {*}$child_mos
            lappend mim {*}$child_mim
            set kit [expr {$kit + $child_kit}]
        }
    }
    return [list $mos $mim $kit]
}

# Summed area of rectangles, each grown by margin um in both directions
proc grown {rectangles margin} {
    set total 0.0
    foreach rectangle $rectangles {
        lassign $rectangle width height
        set total [expr {$total + ($width + $margin) * ($height + $margin)}]
    }
    return $total
}

# Margin that makes the grown rectangles cover the target area
proc fit_margin {rectangles target what} {
    if {[grown $rectangles 0] >= $target} { fail "the $what outlines alone exceed their drawn area" }
    set low 0.0
    set high 100.0
    if {[grown $rectangles $high] < $target} { fail "no margin up to 100 um fits the $what area" }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[grown $rectangles $middle] < $target} { set low $middle } else { set high $middle }
    }
    return $low
}

# MARGINS FROM THE DRAWN CELLS
# The margin on each device stands for spacing, rings and wiring; it is fitted
# on the drawn cells without MIM for MOS and resistors, then on those with MIM.
set mos_margin ""
set mim_margin ""
if {[dict size $drawn] > 0} {
    set rectangles {}
    set target 0.0
    dict for {cell area} $drawn {
        lassign [devices $cell] mos mim kit
        if {[llength $mim] == 0 && $kit == 0} {
            lappend rectangles {*}$mos
            set target [expr {$target + $area}]
        }
    }
    if {[llength $rectangles] == 0} { fail "no drawn cell without MIM gives the margin of MOS devices" }
    set mos_margin [fit_margin $rectangles $target MOS]
    set rectangles {}
    set target 0.0
    dict for {cell area} $drawn {
        lassign [devices $cell] mos mim kit
        if {[llength $mim] > 0} {
            lappend rectangles {*}$mim
            set target [expr {$target + $area - [grown $mos $mos_margin] - $kit}]
        }
    }
    if {[llength $rectangles] == 0} { fail "no drawn cell with MIM gives the margin of MIM plates" }
    set mim_margin [fit_margin $rectangles $target MIM]
    puts [format "mos_margin_um = %.3f" $mos_margin]
    puts [format "mim_margin_um = %.3f" $mim_margin]
}

# REPORT
foreach cell $cells {
    lassign [devices $cell] mos mim kit
    puts [format "%s.mos_um2 = %.1f" $cell [grown $mos 0]]
    puts [format "%s.mim_um2 = %.1f" $cell [grown $mim 0]]
    puts [format "%s.kit_um2 = %.1f" $cell $kit]
    if {$mos_margin ne ""} {
        puts [format "%s.estimate_um2 = %.0f" $cell \
            [expr {[grown $mos $mos_margin] + [grown $mim $mim_margin] + $kit}]]
    }
}
