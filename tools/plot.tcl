#!/usr/bin/env tclsh
# tclsh tools/plot.tcl refsweep runs/refsweep/refsweep.csv OUT.png
# tclsh tools/plot.tcl monitor MONITOR.csv OUT.png
# Draws a datasheet curve as ImageMagick vector graphics and writes a PNG.

proc fail {message} {
    puts stderr "plot: $message"
    exit 1
}

set width 640
set height 360
set left 70
set right [expr {$width - 20}]
set top 30
set bottom [expr {$height - 50}]

proc to_x {value low high} {
    global left right
    return [format %.1f [expr {$left + double($value - $low) / ($high - $low) * ($right - $left)}]]
}

proc to_y {value low high} {
    global top bottom
    return [format %.1f [expr {$bottom - double($value - $low) / ($high - $low) * ($bottom - $top)}]]
}

# FRAME AND GRID
proc frame {title x_label y_label x_low x_high y_low y_high x_ticks y_ticks} {
    global width height left right top bottom
    set draw "stroke lightgray\nstroke-width 1\nfill none\n"
    foreach tick $x_ticks {
        set x [to_x $tick $x_low $x_high]
        append draw "line $x,$top $x,$bottom\n"
    }
    foreach tick $y_ticks {
        set y [to_y $tick $y_low $y_high]
        append draw "line $left,$y $right,$y\n"
    }
    append draw "stroke black\nrectangle $left,$top $right,$bottom\n"
    append draw "stroke none\nfill black\nfont-size 12\n"
    foreach tick $x_ticks {
        append draw "text [expr {[to_x $tick $x_low $x_high] - 8}],[expr {$bottom + 16}] '$tick'\n"
    }
    foreach tick $y_ticks {
        append draw "text [expr {$left - 40}],[expr {[to_y $tick $y_low $y_high] + 4}] '$tick'\n"
    }
    append draw "text [expr {($left + $right) / 2 - 40}],[expr {$height - 12}] '$x_label'\n"
    append draw "text 8,[expr {$top - 10}] '$y_label'\n"
    append draw "font-size 14\ntext [expr {$left + 120}],18 '$title'\n"
    return $draw
}

proc curve {points x_low x_high y_low y_high colour} {
    set pixels {}
    foreach {x y} $points {
        lappend pixels "[to_x $x $x_low $x_high],[to_y $y $y_low $y_high]"
    }
    return "fill none\nstroke $colour\nstroke-width 2\npolyline [join $pixels]\n"
}

proc legend {index text colour} {
    global left top
    set y [expr {$top + 18 + 16 * $index}]
    set x [expr {$left + 10}]
    return "fill none\nstroke $colour\nstroke-width 2\nline $x,[expr {$y - 4}] [expr {$x + 20}],[expr {$y - 4}]\nstroke none\nfill black\nfont-size 12\ntext [expr {$x + 26}],$y '$text'\n"
}

proc write_png {draw path} {
    global width height
    exec magick -size ${width}x$height xc:white -font DejaVu-Sans -draw $draw $path
}

lassign $argv kind input output
if {$output eq ""} { fail "usage: plot.tcl refsweep|monitor|startup|trips|distribution INPUT OUT.png" }
if {![file readable $input]} { fail "cannot read $input" }

switch -- $kind {
    refsweep {
        # VREF OVER TEMPERATURE
        set handle [open $input]
        gets $handle header
        if {$header ne "process,temp_c,vdd_v,vref_mv,im3_na,margin_m1_mv,margin_m2_mv"} {
            fail "unexpected header in $input"
        }
        while {[gets $handle line] >= 0} {
            lassign [split $line ,] process temp vdd vref
            if {$vdd != 1.8} continue
            lappend points($process) $temp $vref
        }
        close $handle
        set draw [frame "VREF over temperature at 1.8 V, schematic" "temperature (C)" "VREF (mV)" \
            0 85 130 150 {0 27 85} {130 135 140 145 150}]
        set index 0
        foreach process {ss tt ff} colour {steelblue forestgreen firebrick} {
            if {![info exists points($process)]} { fail "no $process points in $input" }
            append draw [curve $points($process) 0 85 130 150 $colour]
            append draw [legend $index $process $colour]
            incr index
        }
        write_png $draw $output
    }
    monitor {
        # SUPPLY RAMP AND FLAG
        # The vectors in the order that benches/monitor.sp writes them.
        source [file join [file dirname [info script]] wrdata.tcl]
        set rows [read_wrdata $input {vdd segment clk en ready flag run vref ph_cmp cal pb}]
        set supply {}
        set flag {}
        set next 0.0
        for {set row 0} {$row < $rows} {incr row} {
            set time [expr {[value time $row] * 1e6}]
            if {$time < $next} continue
            set next [expr {$time + 0.5}]
            lappend supply $time [value vdd $row]
            lappend flag $time [expr {[high flag $row] ? 1.3 : 1.2}]
        }
        if {[llength $supply] < 20} { fail "too few rows in $input" }
        set end [lindex $supply end-1]
        set draw [frame "Monitor run at tt, comparator and DAC extracted" "time (us)" "VDD (V)" \
            0 $end 1.1 2.0 {0 50 100 150 200 250} {1.2 1.4 1.6 1.8 2.0}]
        append draw [curve $supply 0 $end 1.1 2.0 steelblue]
        append draw [curve $flag 0 $end 1.1 2.0 firebrick]
        append draw [legend 0 "VDD" steelblue]
        append draw [legend 1 "FLAG (low at 1.2, high at 1.3)" firebrick]
        write_png $draw $output
    }
    startup {
        # WAKE-UP
        source [file join [file dirname [info script]] wrdata.tcl]
        set rows [read_wrdata $input {vdd segment clk en ready flag run vref ph_cmp cal pb}]
        set reference {}
        set ready {}
        set run {}
        set next 0.0
        for {set row 0} {$row < $rows} {incr row} {
            set time [expr {[value time $row] * 1e6}]
            if {$time > 100} break
            if {$time < $next} continue
            set next [expr {$time + 0.2}]
            lappend reference $time [expr {1e3 * [value vref $row]}]
            lappend ready $time [expr {[high ready $row] ? 60 : 20}]
            lappend run $time [expr {[high run $row] ? 100 : 40}]
        }
        if {[llength $reference] < 20} { fail "too few rows in $input" }
        set draw [frame "Wake-up at tt, comparator and DAC extracted" "time (us)" "VREF (mV)" \
            0 100 0 160 {0 20 40 60 80 100} {0 40 80 120 160}]
        append draw [curve $reference 0 100 0 160 steelblue]
        append draw [curve $run 0 100 0 160 darkorange]
        append draw [curve $ready 0 100 0 160 firebrick]
        append draw [legend 0 "VREF" steelblue]
        append draw [legend 1 "RUN (low at 40, high at 100)" darkorange]
        append draw [legend 2 "READY (low at 20, high at 60)" firebrick]
        write_png $draw $output
    }
    trips {
        # TRIP POINT OVER CORNERS AND TEMPERATURE
        # trip_point rows of a signoff run's spec/values.csv, one per corner and temperature
        set handle [open $input]
        gets $handle header
        if {$header ne "row,where,value,unit,netlist"} { fail "unexpected header in $input" }
        while {[gets $handle line] >= 0} {
            lassign [split $line ,] row where value
            if {$row ne "trip_point"} continue
            if {![regexp {^(\w+) temp=(\d+)$} $where -> corner temp] || ![string is double -strict $value]} {
                fail "unparsed trip_point line in $input: $line"
            }
            lappend points($corner) $temp [expr {1e3 * $value}]
        }
        close $handle
        set draw [frame "Trip point, comparator and DAC extracted" "temperature (C)" \
            "trip point (mV)" 0 85 1539 1701 {0 27 85} {1539 1580 1620 1660 1701}]
        set index 0
        foreach corner {ss_cold tt ff_hot} colour {steelblue forestgreen firebrick} {
            if {![info exists points($corner)] || [llength $points($corner)] < 4} {
                fail "fewer than two temperatures at $corner in $input"
            }
            append draw [curve [lsort -stride 2 -integer $points($corner)] 0 85 1539 1701 $colour]
            append draw [legend $index $corner $colour]
            incr index
        }
        write_png $draw $output
    }
    distribution {
        # MODEL TRIP HISTOGRAM
        # The "| low to high | draws |" rows of a runs/model table
        set handle [open $input]
        set bins {}
        while {[gets $handle line] >= 0} {
            if {[regexp {^\| (\d+) to (\d+) \| (\d+) \|$} $line -> low high count]} {
                lappend bins $low $high $count
            }
        }
        close $handle
        if {[llength $bins] < 30} { fail "no trip histogram in $input" }
        set most 1
        foreach {low high count} $bins { set most [expr {max($most, $count)}] }
        set top_count [expr {50 * int(ceil($most / 50.0))}]
        set draw [frame "Model trip distribution at tt, 1000 draws" "trip point (mV)" "draws" \
            1500 1750 0 $top_count {1500 1539 1620 1701 1750} [list 0 [expr {$top_count / 2}] $top_count]]
        append draw "fill steelblue\nstroke none\n"
        foreach {low high count} $bins {
            if {$count == 0} continue
            append draw "rectangle [to_x $low 1500 1750],[to_y $count 0 $top_count] [to_x $high 1500 1750],[to_y 0 0 $top_count]\n"
        }
        write_png $draw $output
    }
    default { fail "unknown plot $kind" }
}
