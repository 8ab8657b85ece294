drc off
snap internal

# HELPERS
# Coordinates are in um on the 5 nm grid.
proc fmt {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square metal2 $x $y 0.4; square metal3 $x $y 0.4; square via2 $x $y 0.28 }
proc via3 {x y} { square metal3 $x $y 0.4; square metal4 $x $y 0.4; square via3 $x $y 0.32 }
proc via4 {x y} { square metal4 $x $y 1.4; square metal5 $x $y 1.6; square via4 $x $y 1.18 }

proc pin {name layer x y} {
    box values [fmt [expr {$x - 0.1}]] [fmt [expr {$y - 0.1}]] [fmt [expr {$x + 0.1}]] [fmt [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Places a generated cell with its origin at (x, y).
proc place {cell name x y} {
    lassign [cellname list property $cell FIXED_BBOX] llx lly
    set x0 [expr {round($x * 200.0) + $llx}]
    set y0 [expr {round($y * 200.0) + $lly}]
    box values $x0 $y0 $x0 $y0
    getcell $cell
    identify $name
}

set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
proc device {type width} {
    global devices
    if {![info exists devices($type,$width)]} {
        if {$type eq "p"} {
            set devices($type,$width) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                w $width l 0.15 nf 1 topc 0 botc 1 viagt 100]
        } else {
            set devices($type,$width) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                w $width l 0.15 nf 1 topc 1 botc 0 viagb 100]
        }
    }
    return $devices($type,$width)
}

load trimdac -silent

# ARRAY PLAN
# Active grid of 16 rows by 12 columns inside a ring of dummy units. Columns
# run P N N P P N N P ..., so each array is symmetric about the centre, and
# N column c carries the plan of P column c^1 beside it. The twelve series
# units of P fill rows 5 to 10 of columns 4 and 7, and X leaves that block to
# the left between rows 7 and 8. No bit unit stands next to the block or
# along that route, because a femtofarad on X moves X about eight times more
# than one on BP. Those quiet places hold the load and spare units (bottom
# plates on VSS), loads nearest the block. The half unit stands at the right
# edge, where the missing N strap leaves a unit 0.07 fF light, which offsets
# the route of a one-unit plate. The bit units fill the other places in
# point-symmetric pairs, nearest the centre first: bit 0, bit 1, bit 2,
# bit 3, bit 4.
set rows 16
set cols 12
set pitchx 5.4 ;# room in the column gap for the series strips
set pitchy 4.4
set array_x 4.0
set array_y 33.6
set loads 18 ;# P load units, the LSB setting; BN takes one more

proc origin {col row} {
    global array_x array_y pitchx pitchy
    return [list [expr {$array_x + ($col + 1) * $pitchx}] [expr {$array_y + ($row + 1) * $pitchy}]]
}
proc side {col} { return [expr {($col % 4 == 0 || $col % 4 == 3) ? "P" : "N"}] }

foreach col {4 7} {
    for {set row 5} {$row <= 10} {incr row} { set plan($row,$col) series }
}
set quiet {7 3 8 8 8 3 7 8 6 3 9 8 9 3 6 8 5 3 10 8 10 3 5 8
           4 4 11 7 11 4 4 7 7 0 8 11 8 0 7 11 13 0}
set plan(2,11) half
set index 0
foreach {row col} $quiet {
    if {[info exists plan($row,$col)]} continue
    set plan($row,$col) [expr {$index < $loads ? "load" : "spare"}]
    incr index
}
set pairs {}
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        if {[side $col] ne "P" || [info exists plan($row,$col)]} continue
        if {[info exists seen($row,$col)]} continue
        set mirror "[expr {$rows - 1 - $row}],[expr {$cols - 1 - $col}]"
        set seen($mirror) 1
        set distance [expr {hypot(($col - ($cols - 1) / 2.0) * $pitchx, ($row - ($rows - 1) / 2.0) * $pitchy)}]
        lappend pairs [list $distance $row $col $mirror]
    }
}
set pairs [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $pairs]]]
set order {}
foreach {group count} {bit0 1 bit1 2 bit2 4 bit3 8 bit4 16} {
    for {set index 0} {$index < $count} {incr index} { lappend order $group }
}
if {[llength $order] != [llength $pairs]} { error "plan: [llength $pairs] pairs for [llength $order] groups" }
foreach pair $pairs group $order {
    lassign $pair distance row col mirror
    set plan($row,$col) $group
    set plan($mirror) $group
}
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        if {[side $col] eq "N"} { set plan($row,$col) $plan($row,[expr {$col ^ 1}]) }
    }
}

# BN carries one load unit more than BP, because the BP buses and the BP
# route round the ring put more wiring on BP.
set index 0
foreach {row col} $quiet {
    set col [expr {$col ^ 1}]
    if {$plan($row,$col) ni {load spare}} continue
    set plan($row,$col) [expr {$index < $loads + 1 ? "load" : "spare"}]
    incr index
}

# Plate nets of a unit: top and bottom.
proc nets {row col} {
    global plan
    set group $plan($row,$col)
    if {[side $col] eq "P"} {
        set bridge BP; set bit plus; set half halfplus
    } else {
        set bridge BN; set bit minus; set half halfminus
    }
    switch -glob $group {
        bit*   { return [list $bridge $bit[string index $group 3]] }
        half   { return [list $bridge $half] }
        load   { return [list $bridge VSS] }
        series { return [list X $bridge] }
        spare  { return [list VSS VSS] }
    }
}

# PLATE BUSES
# Metal3 buses under the array, one per bottom-plate net, each as long as
# its connections need. BN and BP come first, with VSS between them and the
# bit buses, because BN beside the bit 0 bus made bit 0 0.15 mV heavier at
# 1.4 V.
proc reach {net x} {
    global span
    if {![info exists span($net)]} { set span($net) [list $x $x]; return }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
set buses {BN BP VSS plus0 plus1 plus2 plus3 plus4 minus0 minus1 minus2 minus3 minus4 halfminus halfplus}
set index 0
foreach net $buses {
    set level($net) [expr {$array_y - 2.6 - $index * 0.9}]
    incr index
}

# UNITS
for {set row -1} {$row <= $rows} {incr row} {
    for {set col -1} {$col <= $cols} {incr col} {
        lassign [origin $col $row] x y
        set ring [expr {$row < 0 || $row == $rows || $col < 0 || $col == $cols}]
        if {$ring} {
            place $unit CD_[expr {$row + 1}]_[expr {$col + 1}] $x $y
        } else {
            place $unit C_${row}_$col $x $y
        }
        if {$ring || [lindex [nets $row $col] 0] eq "VSS"} {
            # dummy, top plate tied to its bottom-plate contact
            rect metal4 [expr {$x + 0.0}] [expr {$y - 0.4}] [expr {$x + 1.5}] [expr {$y + 0.4}]
        }
    }
}

# DUMMY RING
for {set col -1} {$col < $cols} {incr col} {
    foreach row [list -1 $rows] {
        lassign [origin $col $row] x y
        rect metal3 [expr {$x + 1.9}] [expr {$y - 1.2}] [expr {$x + $pitchx - 1.9}] [expr {$y + 1.2}]
    }
}
for {set row -1} {$row < $rows} {incr row} {
    foreach col [list -1 $cols] {
        lassign [origin $col $row] x y
        rect metal3 [expr {$x - 1.93}] [expr {$y + 1.15}] [expr {$x + 1.93}] [expr {$y + $pitchy - 1.15}]
    }
}
lassign [origin -1 -1] x y
rect metal3 [expr {$x - 1.93}] [expr {$level(VSS) - 0.2}] [expr {$x + 1.93}] [expr {$y - 1.15}]
reach VSS $x

# BOTTOM PLATES
# Each unit has a metal3 strip beside its plate with a via2 down to the
# metal2 track of its net, and the tracks of a column run under it to the
# plate buses. Strips point away from the gap that carries X.
#
# In a column with series units, their BP or BN track runs in the gap to the
# left of the column between two VSS tracks, and their strips point into the
# block. A metal2 VSS plate lies under the block, and tracks that pass it drop
# to metal1 beneath. On metal2 under a series unit or beside the bridge track,
# a bit track took 0.6 fF to 4.7 fF to the bridge, which made bit 0 11% heavy.
for {set col 0} {$col < $cols} {incr col} {
    set tracks {}
    set series {}
    for {set row 0} {$row < $rows} {incr row} {
        lassign [nets $row $col] upper net
        if {$upper eq "X"} { lappend series $row; continue }
        if {[lsearch -exact $tracks $net] < 0} { lappend tracks $net }
    }
    set tracks [lsort -command {apply {{a b} {
        expr {($a ne "VSS") - ($b ne "VSS")}
    }}} $tracks]
    if {[llength $tracks] > 7} { error "column $col needs [llength $tracks] tracks" }
    foreach net $tracks { set top($net) 0 }
    lassign [origin $col 0] x0
    for {set row 0} {$row < $rows} {incr row} {
        lassign [origin $col $row] x y
        lassign [nets $row $col] upper net
        if {$upper eq "X"} {
            set direction [expr {$row == [lindex $series 0] ? 1 : -1}]
            set near [expr {$y + $direction * 1.15}]
            set far [expr {$y + $direction * 1.8}]
            rect metal3 [expr {$x - 2.95}] [expr {min($near, $far)}] [expr {$x + 1.93}] [expr {max($near, $far)}]
            square via2 [expr {$x - 2.75}] [expr {$y + $direction * 1.5}] 0.28
            set bridge $net
            set bridge_top [expr {max($y + $direction * 1.5 + 0.2, [lindex [origin $col [lindex $series 0]] 1] + 1.7)}]
            continue
        }
        set direction [expr {$row < $rows / 2 ? -1 : 1}]
        set near [expr {$y + $direction * 1.15}]
        set far [expr {$y + $direction * 1.8}]
        set track [expr {$x - 1.44 + 0.48 * [lsearch -exact $tracks $net]}]
        rect metal3 [expr {$x - 1.93}] [expr {min($near, $far)}] [expr {$x + 1.93}] [expr {max($near, $far)}]
        square via2 $track [expr {$y + $direction * 1.5}] 0.28
        set top($net) [expr {$y + $direction * 1.5 + 0.2}]
    }
    if {[llength $series]} {
        set first [lindex [origin $col [lindex $series 0]] 1]
        set last [lindex [origin $col [lindex $series end]] 1]
        set low [expr {$first - 1.5}]
        set high [expr {$last + 1.5}]
        rect metal2 [expr {$x0 - 2.15}] $low [expr {$x0 + 1.7}] $high
        set track [expr {$x0 - 2.75}]
        rect metal2 [expr {$track - 0.14}] [expr {$level($bridge) - 0.2}] [expr {$track + 0.14}] $bridge_top
        via2 $track $level($bridge)
        reach $bridge $track
        foreach track [list [expr {$x0 - 3.25}] [expr {$x0 - 2.15}]] {
            rect metal2 [expr {$track - 0.14}] [expr {$level(VSS) - 0.2}] [expr {$track + 0.14}] [expr {$high + 0.8}]
            via2 $track $level(VSS)
            reach VSS $track
        }
    }
    foreach net $tracks {
        set track [expr {$x0 - 1.44 + 0.48 * [lsearch -exact $tracks $net]}]
        set bottom [expr {$level($net) - 0.2}]
        if {[llength $series] && $net ne "VSS" && $top($net) > $low} {
            rect metal2 [expr {$track - 0.14}] $bottom [expr {$track + 0.14}] [expr {$low - 0.5}]
            via1 $track [expr {$low - 0.5}]
            rect metal1 [expr {$track - 0.14}] [expr {$low - 0.5}] [expr {$track + 0.14}] [expr {$high + 0.5}]
            via1 $track [expr {$high + 0.5}]
            set bottom [expr {$high + 0.5}]
        }
        rect metal2 [expr {$track - 0.14}] $bottom [expr {$track + 0.14}] $top($net)
        via2 $track $level($net)
        reach $net $track
    }
}

# TOP PLATES
# A metal5 strap over each column: P straps rise to the BP bus over the top
# dummy row, N straps fall to the BN bus under the bottom one.
set ytop [lindex [origin 0 $rows] 1]
set ybottom [lindex [origin 0 -1] 1]
set bpbus [list [expr {$ytop - 0.4}] [expr {$ytop + 1.2}]]
set bnbus [list [expr {$ybottom - 1.2}] [expr {$ybottom + 0.4}]]
for {set col 0} {$col < $cols} {incr col} {
    set x [expr {[lindex [origin $col 0] 0] - 0.73}]
    set low [expr {[lindex [origin $col 0] 1] - 2.31}]
    set high [expr {[lindex [origin $col [expr {$rows - 1}]] 1] + 2.31}]
    if {[side $col] eq "P"} {
        rect metal5 [expr {$x - 0.8}] $low [expr {$x + 0.8}] [lindex $bpbus 1]
    } else {
        rect metal5 [expr {$x - 0.8}] [lindex $bnbus 0] [expr {$x + 0.8}] $high
    }
    # The via4 sits on a metal4 tab off the plate, because it may not overlap
    # the unit's own via3 cuts. Tabs point away from the gap that carries X.
    for {set row 0} {$row < $rows} {incr row} {
        if {[lindex [nets $row $col] 0] ni {BP BN}} continue
        set y [lindex [origin $col $row] 1]
        set direction [expr {$row < $rows / 2 ? -1 : 1}]
        set near [expr {$y + $direction * 0.7}]
        set far [expr {$y + $direction * 2.2}]
        rect metal4 [expr {$x - 0.6}] [expr {min($near, $far)}] [expr {$x + 0.6}] [expr {max($near, $far)}]
        square via4 $x [expr {$y + $direction * 1.6}] 1.18
    }
}
# The last P column has no N column to its right, so a BN strap over the
# dummy ring gives its units the same neighbour as every other P unit. Without
# it they were 0.13 fF light, which left bit 4 light and bit 0 heavy.
set x [expr {[lindex [origin $cols 0] 0] - 0.73}]
rect metal5 [expr {$x - 0.8}] [lindex $bnbus 0] [expr {$x + 0.8}] $high
set strap_left [expr {[lindex [origin 0 0] 0] - 1.53}]
set bp_x [expr {[lindex [origin $cols 0] 0] + 3.2}]
rect metal5 $strap_left [lindex $bpbus 0] [expr {$bp_x + 0.8}] [lindex $bpbus 1]
rect metal5 $strap_left [lindex $bnbus 0] [expr {$x + 0.8}] [lindex $bnbus 1]

# BP goes down outside the ring to its metal3 bus, BN from the middle of its
# metal5 bus.
rect metal5 [expr {$bp_x - 0.8}] $level(BP) [expr {$bp_x + 0.8}] [lindex $bpbus 1]
set bn_x [expr {[lindex [origin 5 0] 0] + $pitchx / 2.0 - 0.73}]
rect metal5 [expr {$bn_x - 0.8}] [expr {$level(BN) - 1.8}] [expr {$bn_x + 0.8}] [lindex $bnbus 1]
foreach {net x direction} [list BP $bp_x 1 BN $bn_x -1] {
    via3 $x $level($net)
    set far [expr {$level($net) + $direction * 1.6}]
    rect metal4 [expr {$x - 0.8}] [expr {min($level($net), $far) - 0.3}] [expr {$x + 0.8}] [expr {max($level($net), $far) + 0.3}]
    square via4 $x [expr {$level($net) + $direction * 1.0}] 1.18
    reach $net $x
}

# X
# Series units joined in metal4 and taken out to the left between rows 7 and 8.
set x_route_y [expr {[lindex [origin 0 7] 1] + $pitchy / 2.0}]
foreach col {4 5 6 7} {
    set ends {}
    for {set row 0} {$row < $rows} {incr row} {
        if {$plan($row,$col) eq "series"} { lappend ends [lindex [origin $col $row] 1] }
    }
    set x [lindex [origin $col 0] 0]
    rect metal4 [expr {$x - 1.2}] [lindex $ends 0] [expr {$x - 0.26}] [lindex $ends end]
}
rect metal4 0.4 [expr {$x_route_y - 0.25}] [expr {[lindex [origin 7 5] 0] - 0.26}] [expr {$x_route_y + 0.25}]
pin X metal4 0.6 $x_route_y

# DRIVER ROW
# PMOS row over NMOS row, one gate input per column. An input goes down from
# the gap between the rows to its metal3 bus under the row, and an output
# rises in metal4 to its plate bus.
set nmos_y 12.5
set pmos_y [expr {$nmos_y + 3.6}]
set gate_y [expr {$nmos_y + 1.76}]
set inputs {PH_STEP TRIM5 TRIM5B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF PH_RST PH_RSTB PH_STEPB}
set index 0
foreach net $inputs {
    set level($net) [expr {$nmos_y - 2.2 - $index * 0.9}]
    incr index
}
set driver_pitch 2.4
set vss_x 0.8
set reserved [list $vss_x $bp_x $bn_x]

proc pmos {name x width} {
    global pmos_y gate_y
    place [device p $width] $name $x $pmos_y
    set gate [expr {$width > 0.5 ? -0.56 : -0.35}]
    rect metal1 [expr {$x - 0.335}] $pmos_y [expr {$x - 0.105}] [expr {$pmos_y + 0.8}]
    rect metal1 [expr {$x - 0.115}] [expr {$gate_y - 0.16}] [expr {$x + 0.115}] [expr {$pmos_y + $gate}]
}
proc nmos {name x width {source VSS}} {
    global nmos_y gate_y
    place [device n $width] $name $x $nmos_y
    set gate [expr {$width > 0.5 ? 0.54 : 0.33}]
    if {$source eq "VSS"} {
        rect metal1 [expr {$x - 0.335}] [expr {$nmos_y - 0.8}] [expr {$x - 0.105}] [expr {$nmos_y - 0.1}]
    }
    rect metal1 [expr {$x - 0.115}] [expr {$nmos_y + $gate}] [expr {$x + 0.115}] [expr {$gate_y + 0.16}]
}
proc input {x net} {
    global gate_y level
    rect metal1 [expr {$x - 0.61}] [expr {$gate_y - 0.16}] [expr {$x + 0.115}] [expr {$gate_y + 0.16}]
    via1 [expr {$x - 0.45}] $gate_y
    if {$net ne ""} {
        rect metal2 [expr {$x - 0.59}] [expr {$level($net) - 0.2}] [expr {$x - 0.31}] $gate_y
        via2 [expr {$x - 0.45}] $level($net)
    }
}
# Output node: the PMOS drains and the NMOS drain at x joined in metal2
proc output {x pdrains ndrain} {
    global pmos_y nmos_y
    foreach drain $pdrains { via1 [expr {$drain + 0.22}] [expr {$pmos_y + 0.18}] }
    set left [expr {[lindex [concat $pdrains $x] 0] + 0.06}]
    rect metal2 $left [expr {$pmos_y + 0.04}] [expr {$x + 0.96}] [expr {$pmos_y + 0.32}]
    if {$ndrain} {
        via1 [expr {$x + 0.22}] [expr {$nmos_y - 0.155}]
        rect metal2 [expr {$x + 0.06}] [expr {$nmos_y - 0.295}] [expr {$x + 0.94}] [expr {$nmos_y - 0.015}]
        rect metal2 [expr {$x + 0.66}] [expr {$nmos_y - 0.295}] [expr {$x + 0.94}] [expr {$pmos_y + 0.32}]
    }
}
proc riser {x net} {
    global pmos_y level
    set x [expr {$x + 0.8}]
    via2 $x [expr {$pmos_y + 0.18}]
    rect metal3 [expr {$x - 0.2}] [expr {$pmos_y - 0.02}] [expr {$x + 0.2}] [expr {$pmos_y + 1.0}]
    via3 $x [expr {$pmos_y + 0.8}]
    rect metal4 [expr {$x - 0.2}] [expr {$pmos_y + 0.6}] [expr {$x + 0.2}] [expr {$level($net) + 0.2}]
    via3 $x $level($net)
    reach $net $x
}
proc link {from to} {
    global gate_y
    rect metal2 [expr {$from + 0.66}] [expr {$gate_y - 0.14}] [expr {$to - 0.29}] [expr {$gate_y + 0.14}]
}

# NAND3 with PH_STEP at the output, mid at the middle and low at VSS. Its
# columns are low, mid, PH_STEP from left to right.
proc nand3 {name x low mid nwidth {net ""} {lowwidth 0.42}} {
    global driver_pitch nmos_y
    set columns [list $x [expr {$x + $driver_pitch}] [expr {$x + 2 * $driver_pitch}]]
    foreach column $columns gate [list $low $mid PH_STEP] suffix {c b a} {
        pmos XMP$name$suffix $column [expr {$suffix eq "c" ? $lowwidth : 0.42}]
        nmos XMN$name$suffix $column $nwidth [expr {$suffix eq "c" ? "VSS" : ""}]
        input $column $gate
    }
    lassign $columns xc xb xa
    rect metal1 [expr {$xc + 0.105}] [expr {$nmos_y - 0.3}] [expr {$xb - 0.105}] $nmos_y
    rect metal1 [expr {$xb + 0.105}] [expr {$nmos_y - 0.3}] [expr {$xa - 0.105}] $nmos_y
    output $xa $columns 1
    if {$net ne ""} { riser $xa $net }
    return $xa
}
proc inverter {name x pwidth {gate ""}} {
    pmos XMP$name $x $pwidth
    nmos XMN$name $x 0.42
    input $x $gate
    output $x [list $x] 1
}

# Column slots, skipping any group whose outputs would meet a reserved riser.
set slot 2.4
proc claim {count risers} {
    global slot driver_pitch reserved
    for {set tries 0} {$tries < 20} {incr tries} {
        set clear 1
        foreach offset $risers {
            set x [expr {$slot + $offset * $driver_pitch + 0.8}]
            foreach spot $reserved { if {abs($x - $spot) < 1.8} { set clear 0 } }
        }
        if {$clear} break
        set slot [expr {$slot + $driver_pitch}]
    }
    set x $slot
    set slot [expr {$slot + $count * $driver_pitch}]
    return $x
}

# Bridge reset, placed at the end of the row, where no bit bus reaches. Its
# risers crossed every bit bus when it stood mid-row, which put 0.07 fF to
# 0.16 fF on each, and made bit 0 1% heavy.
proc bridge_reset {} {
    global driver_pitch pmos_y nmos_y gate_y
    set x [claim 1 {0}]
    place [device p 0.42] XMPRN $x $pmos_y
    rect metal1 [expr {$x - 0.335}] $pmos_y [expr {$x - 0.105}] [expr {$pmos_y + 0.8}]
    rect metal1 [expr {$x - 0.115}] [expr {$gate_y - 0.16}] [expr {$x + 0.115}] [expr {$pmos_y - 0.35}]
    input $x PH_RSTB
    output $x [list $x] 0
    riser $x BN
    set x [claim 1 {0}]
    nmos XMNRP $x 0.42
    input $x PH_RST
    via1 [expr {$x + 0.22}] [expr {$nmos_y - 0.155}]
    rect metal2 [expr {$x + 0.06}] [expr {$nmos_y - 0.295}] [expr {$x + 0.94}] [expr {$nmos_y - 0.015}]
    rect metal2 [expr {$x + 0.66}] [expr {$nmos_y - 0.295}] [expr {$x + 0.94}] [expr {$pmos_y + 0.32}]
    riser $x BP
}

for {set bit 0} {$bit < 5} {incr bit} {
    set x [claim 4 {3}]
    set xa [nand3 P$bit $x TRIM$bit TRIM5 0.42]
    set xi [expr {$xa + $driver_pitch}]
    inverter P${bit}o $xi [expr {$bit >= 3 ? 0.84 : 0.42}]
    link $xa $xi
    riser $xi plus$bit
}
for {set bit 0} {$bit < 5} {incr bit} {
    set x [claim 3 {2}]
    set width [expr {$bit >= 3 ? 0.84 : 0.42}]
    nand3 N$bit $x TRIM$bit TRIM5B $width minus$bit $width
}
set x [claim 3 {2}]
nand3 HN $x TRIM5 HALF 0.42 halfminus
set x [claim 4 {3}]
set xa [nand3 HP $x TRIM5B HALF 0.42]
set xi [expr {$xa + $driver_pitch}]
inverter Ho $xi 0.42
link $xa $xi
riser $xi halfplus

# sign inverter
set x [claim 1 {}]
inverter 0 $x 0.42 TRIM5
rect metal2 [expr {$x + 0.66}] [expr {$level(TRIM5B) - 0.2}] [expr {$x + 0.94}] $nmos_y
via2 [expr {$x + 0.8}] $level(TRIM5B)

bridge_reset
set row_end [expr {$slot - $driver_pitch + 1.3}]

# RAILS AND WELL
rect nwell 1.1 [expr {$pmos_y - 1.34}] $row_end [expr {$pmos_y + 1.34}]
rect metal1 1.1 [expr {$pmos_y + 0.75}] $row_end [expr {$pmos_y + 1.19}]
rect metal1 [expr {$vss_x - 0.3}] [expr {$nmos_y - 1.165}] $row_end [expr {$nmos_y - 0.725}]
pin VDD metal1 1.6 [expr {$pmos_y + 0.97}]
pin VSS metal1 [expr {$vss_x + 0.6}] [expr {$nmos_y - 0.945}]

# VSS rail up to the VSS plate bus
via1 $vss_x [expr {$nmos_y - 0.945}]
rect metal2 [expr {$vss_x - 0.2}] [expr {$nmos_y - 1.1}] [expr {$vss_x + 0.2}] [expr {$nmos_y + 0.1}]
via2 $vss_x [expr {$nmos_y - 0.1}]
rect metal3 [expr {$vss_x - 0.2}] [expr {$nmos_y - 0.3}] [expr {$vss_x + 0.2}] [expr {$nmos_y + 0.8}]
via3 $vss_x [expr {$nmos_y + 0.6}]
rect metal4 [expr {$vss_x - 0.2}] [expr {$nmos_y + 0.4}] [expr {$vss_x + 0.2}] [expr {$level(VSS) + 0.2}]
via3 $vss_x $level(VSS)
reach VSS $vss_x

# BUS BARS
set bar_end [expr {max($row_end, $bp_x + 0.8)}]
foreach net $buses {
    lassign $span($net) low high
    rect metal3 [expr {$low - 0.3}] [expr {$level($net) - 0.2}] [expr {$high + 0.3}] [expr {$level($net) + 0.2}]
}
# PH_STEPB has no load in this cell, so its bar carries only the port label.
foreach net $inputs {
    rect metal3 0.3 [expr {$level($net) - 0.2}] $bar_end [expr {$level($net) + 0.2}]
}
foreach net {TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF PH_STEP PH_STEPB PH_RST PH_RSTB} {
    pin $net metal3 0.5 $level($net)
}

# OUTPUT
gds write build/gds/trimdac.gds
quit -noprompt
