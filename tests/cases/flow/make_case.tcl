set folder [lindex $argv 0]
set options [dict merge {
    -setup_slow {997.429 396.423}
    -hold_slow {0.394 0.862}
    -setup_fast {999.237 399.168}
    -hold_fast {0.268 0.179}
    -slew_slow 0 -cap_slow 0 -slew_fast 0 -cap_fast 0
    -antenna 0 -route 0 -drc 0
    -drop {} -garble {} -extra {}
} [lindex $argv 1]]

proc path_report {slack kind} {
    set status [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    set check [expr {$kind eq "max" ? "library setup time" : "library hold time"}]
    return [format {Startpoint: dec (input port clocked by clk)
Endpoint: trim[5]$_DFFE_NN0P_ (falling edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: %s

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (propagated)
 100.000  100.000 v input external delay
   0.000  100.000 v dec (in)
   0.638  100.638 v input2/X (sky130_fd_sc_hd__clkdlybuf4s15_1)
          100.638   data arrival time

 500.000  500.000   clock clk (fall edge)
   0.739  500.739   clock network delay (propagated)
         %8.3f   %s
-----------------------------------------------------------
         %8.3f   slack (%s)

} $kind 499.171 $check $slack $status]
}

proc write_report {path text} {
    global options
    if {[file tail $path] in [dict get $options -drop]} return
    foreach {from to} [dict get $options -garble] {
        set text [string map [list $from $to] $text]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

file mkdir $folder
foreach corner {slow fast} {
    set text "OpenROAD 26Q2\n\[INFO ORD-0030\] Using 1 thread(s).\n"
    foreach {section kind} {SETUP max HOLD min} {
        if {"$section $corner" in [dict get $options -drop]} continue
        append text "== $section ==\n"
        foreach slack [dict get $options -[string tolower $section]_$corner] {
            append text [path_report $slack $kind]
        }
    }
    append text "== LIMITS ==\n"
    append text "max_slew_violations [dict get $options -slew_$corner]\n"
    append text "max_capacitance_violations [dict get $options -cap_$corner]\n"
    append text [dict get $options -extra]
    write_report [file join $folder timing_$corner.rpt] $text
}

write_report [file join $folder checks.rpt] "\[INFO ANT-0002\] Found [dict get $options -antenna] net violations.
== ANTENNA ==
antenna_violations [dict get $options -antenna]
"

set text ""
for {set i 0} {$i < [dict get $options -route]} {incr i} {
    append text "violation type: Short\n\tsrcs: net:net$i net:net[expr {$i + 1}]\n"
    append text "\tbbox = (44.3050, 31.0250) - (44.4250, 31.1950) on Layer li1\n"
}
write_report [file join $folder route_drc.rpt] $text

set text "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n"
foreach rule {li.1 li.3 m1.1} {
    append text "  <category>\n   <name>$rule</name>\n   <categories>\n   </categories>\n  </category>\n"
}
append text " </categories>\n <items>\n"
for {set i 0} {$i < [dict get $options -drc]} {incr i} {
    append text "  <item>\n   <category>'m1.1'</category>\n   <cell>atimon_cal</cell>\n  </item>\n"
}
append text " </items>\n</report-database>\n"
write_report [file join $folder drc.lyrdb] $text
