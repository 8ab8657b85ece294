#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

source [file join $root tools wrdata.tcl]

# DECKS
# A deck is run as signoff runs one: the corner's header and the cells first,
# then the deck without its title, with the project's paths made absolute.
proc compose {deck out header netlist} {
    global root
    if {![file readable $deck]} { fail "cannot read $deck" }
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set text [list [lindex $lines 0] ".include $header" ".include $netlist" ".include $root/cells/atimon.spice"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include cells/} $line]} continue
        regsub {^\.include benches/} $line ".include $root/benches/" line
        lappend text [string map [list {$ROOT} $root] $line]
    }
    set handle [open $out w]
    puts $handle [join $text \n]
    close $handle
}

# The subcircuit instances ahead of Xtop. The mismatch of a sample is drawn
# device by device in netlist order, so the macro of two decks holds the same
# sample only where these are the same.
proc instances_before_top {deck} {
    if {![file readable $deck]} { fail "cannot read $deck" }
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^[Xx]top\s} $line]} { return $found }
        if {[regexp {^[Xx]} $line]} { lappend found [regsub -all {\s+} [string trim $line] " "] }
    }
    fail "$deck has no Xtop"
}

proc check_log {deck log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small} $line]} {
            fail "[file tail $deck]: $line"
        }
    }
    return $text
}

proc run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on [file tail $deck]: $message"
    }
    return [check_log $deck $log]
}

# A run in the background, finished by finish_ngspice, which waits for it
proc start_ngspice {deck log} {
    return [list [open "|ngspice -b $deck >& $log" w] $deck $log]
}

proc finish_ngspice {run} {
    lassign $run channel deck log
    if {[catch {close $channel} message]} {
        fail "ngspice failed on [file tail $deck]: $message"
    }
    return [check_log $deck $log]
}

# FIRINGS
# One record per clock cycle with a firing: the cycle n (clock rise at n + 0.5
# us), the supply and VREF at the rise, X and INN just before PH_CMP rises,
# DEC before the clock falls, and the search window and CAL at the firing.
set block_names {vdd segment clk cal ph_cmp dec x inn vref window}

proc firings {path} {
    global block_names
    set rows [read_wrdata $path $block_names]
    set records {}
    set row 1
    while {$row < $rows} {
        if {!([high clk $row] && ![high clk [expr {$row - 1}]])} {
            incr row
            continue
        }
        set rise $row
        set cycle [expr {int(floor([value time $rise] * 1e6))}]
        set fire -1
        for {set row [expr {$rise + 1}]} {$row < $rows && [high clk $row]} {incr row} {
            if {[high ph_cmp $row]} {
                set fire $row
                break
            }
        }
        if {$fire < 0} continue
        while {$row < $rows && [high clk $row]} { incr row }
        if {$row >= $rows} break
        set before [expr {$fire - 1}]
        while {$before > $rise && [value ph_cmp $before] > 0.1 * [value vdd $before]} { incr before -1 }
        lappend records [dict create cycle $cycle vdd [value vdd $rise] vref [value vref $rise] \
            x [value x $before] inn [value inn $before] dec [high dec [expr {$row - 1}]] \
            window [high window $fire] cal [high cal $fire]]
    }
    return $records
}

proc cycle_record {records cycle} {
    foreach record $records {
        if {[dict get $record cycle] == $cycle} { return $record }
    }
    fail "no firing in cycle $cycle"
}

proc difference {record} {
    return [expr {[dict get $record x] - [dict get $record inn]}]
}

# The threshold of X - INN over the firings of one search window: midway
# between the highest difference that set DEC and the lowest that cleared it.
proc threshold {records first last} {
    set set_high ""
    set clear_low ""
    foreach record $records {
        set cycle [dict get $record cycle]
        if {$cycle < $first || $cycle > $last} continue
        if {![dict get $record window]} { fail "cycle $cycle of the search has no probe window" }
        set value [difference $record]
        if {[dict get $record dec]} {
            if {$set_high eq "" || $value > $set_high} { set set_high $value }
        } elseif {$clear_low eq "" || $value < $clear_low} {
            set clear_low $value
        }
    }
    if {$set_high eq "" || $clear_low eq ""} { fail "the search of cycles $first to $last did not bracket the threshold" }
    if {$set_high >= $clear_low} {
        fail [format "decisions of cycles %d to %d disagree: DEC set at %.3f mV, cleared at %.3f mV" \
            $first $last [expr {1e3 * $set_high}] [expr {1e3 * $clear_low}]]
    }
    return [list [expr {($set_high + $clear_low) / 2.0}] [expr {$clear_low - $set_high}]]
}

# BLOCK FIGURES
# Cycles as benches/model_blocks.sp sets them. Trim steps are per volt of the
# supply at which they were taken, each bit's alone from cycles 39 to 48, and the wake threshold is relative to X - INN
# at code 0, which is what the search moves from. VREF and k come from the last
# cycle, where VREF has settled after the supply moved.
proc block_figures {path} {
    set records [firings $path]

    set zero [cycle_record $records 1]
    if {![dict get $zero cal]} { fail "cycle 1 is not in the calibration connection" }
    set vdd_wake [dict get $zero vdd]
    set base [difference $zero]
    set positive [expr {[difference [cycle_record $records 2]] - $base}]
    set negative [expr {$base - [difference [cycle_record $records 3]]}]
    set down [expr {$base - [difference [cycle_record $records 4]]}]
    set up [expr {[difference [cycle_record $records 5]] - $base}]
    lassign [threshold $records 6 18] wake_threshold wake_step

    set normal [cycle_record $records 22]
    if {[dict get $normal cal]} { fail "cycle 22 is not in the normal connection" }
    set vdd_trip [dict get $normal vdd]
    set normal_base [difference $normal]
    set positive_trip [expr {[difference [cycle_record $records 23]] - $normal_base}]
    set negative_trip [expr {$normal_base - [difference [cycle_record $records 24]]}]
    lassign [threshold $records 25 37] trip_threshold trip_step
    set settled [cycle_record $records 38]
    if {[dict get $settled cal] || [dict get $settled window]} { fail "cycle 38 is not a normal firing at code 0" }

    # Bit steps at v_trip, per volt, positive array from cycle 39 and negative from 44
    set bit_positive {}
    set bit_negative {}
    set settled_difference [difference $settled]
    for {set bit 0} {$bit < 5} {incr bit} {
        set raised [cycle_record $records [expr {39 + $bit}]]
        set lowered [cycle_record $records [expr {44 + $bit}]]
        foreach record [list $raised $lowered] {
            if {[dict get $record cal] || abs([dict get $record vdd] - $vdd_trip) > 1e-3} {
                fail "the bit steps are not in the normal connection at v_trip"
            }
        }
        set step_up [expr {[difference $raised] - $settled_difference}]
        set step_down [expr {$settled_difference - [difference $lowered]}]
        if {$step_up <= 0 || $step_down <= 0} {
            fail [format "bit %d moves X the wrong way (%.3f mV, %.3f mV)" $bit [expr {1e3 * $step_up}] [expr {1e3 * $step_down}]]
        }
        lappend bit_positive [expr {$step_up / $vdd_trip}]
        lappend bit_negative [expr {$step_down / $vdd_trip}]
    }

    foreach {name value} [list "+31" $positive "-31" $negative "half step on BN" $down "half step on BP" $up] {
        if {$value <= 0} { fail [format "the %s step moves X the wrong way (%.3f mV)" $name [expr {1e3 * $value}]] }
    }
    return [dict create \
        vdd_wake $vdd_wake \
        vdd_trip $vdd_trip \
        vref [dict get $settled inn] \
        vref_rest_wake [dict get $zero vref] \
        vref_rest_trip [dict get $settled vref] \
        ratio [expr {[dict get $settled x] / [dict get $settled vdd]}] \
        lsb_positive [expr {$positive / 31.0 / $vdd_wake}] \
        lsb_negative [expr {$negative / 31.0 / $vdd_wake}] \
        half_down [expr {$down / $vdd_wake}] \
        half_up [expr {$up / $vdd_wake}] \
        lsb_positive_trip [expr {$positive_trip / 31.0 / $vdd_trip}] \
        lsb_negative_trip [expr {$negative_trip / 31.0 / $vdd_trip}] \
        offset_wake [expr {$wake_threshold - $base}] \
        offset_trip $trip_threshold \
        wake_step $wake_step \
        trip_step $trip_step \
        bit_positive $bit_positive \
        bit_negative $bit_negative]
}

# MODEL
proc model_arguments {figures vref_noise} {
    set arguments {}
    foreach name {vref ratio lsb_positive lsb_negative half_down half_up offset_wake offset_trip vdd_wake vdd_trip} {
        lappend arguments "+$name=[dict get $figures $name]"
    }
    foreach side {positive negative} {
        set bit 0
        foreach weight [dict get $figures bit_$side] {
            lappend arguments "+bit_$side$bit=$weight"
            incr bit
        }
    }
    lappend arguments "+vref_noise=$vref_noise"
    return $arguments
}

proc run_model {arguments} {
    global root
    set image [file join $root build model_run.vvp]
    if {![file readable $image]} { fail "no $image; run make all" }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} { fail "the model failed: $output" }
    if {[regexp -line {^model: .*} $output line]} { fail [string range $line 7 end] }
    return [printed $output]
}

# The "name = number" lines of a tool's output
proc printed {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { fail "$name is not a number: $value" }
            dict set found $name $value
        }
    }
    return $found
}

proc need {figures name source} {
    if {![dict exists $figures $name]} { fail "$source printed no $name" }
    return [dict get $figures $name]
}

proc trip_error_mv {model transistor} {
    foreach value [list $model $transistor] {
        if {![string is double -strict $value] || $value <= 0} { fail "trip point '$value' is not a supply" }
    }
    return [expr {1e3 * abs($model - $transistor)}]
}

proc main {} {
    global env root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    set blocks_deck [file join $root benches model_blocks.sp]
    set monitor_deck [file join $root benches monitor.sp]
    if {[instances_before_top $blocks_deck] ne [instances_before_top $monitor_deck]} {
        fail "the instances ahead of Xtop differ between model_blocks.sp and monitor.sp"
    }
    cd $env(SIGNOFF_DIR)

    # BLOCK AND MONITOR RUNS
    # The two decks run side by side, one ngspice thread each, so the bench
    # takes about as long as the monitor deck alone.
    compose $blocks_deck blocks.sp $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
    compose $monitor_deck monitor.sp $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
    set start [clock milliseconds]
    set blocks_run [start_ngspice blocks.sp blocks.log]
    set monitor_run [start_ngspice monitor.sp monitor.log]

    # REFERENCE NOISE
    # The sigma is the closed form of tools/noise.tcl on the operating point
    # that the refnoise deck writes; its own .noise figure is printed beside it.
    file delete refnoise.op
    compose [file join $root benches refnoise.sp] refnoise.sp $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
    set noise [printed [run_ngspice refnoise.sp refnoise.log]]
    set vn_noise_uv [need $noise vn_uv refnoise]
    if {![file readable refnoise.op]} { fail "the refnoise deck wrote no refnoise.op" }
    if {[catch {exec tclsh [file join $root tools noise.tcl] refnoise.op 2>@1} output]} {
        fail "tools/noise.tcl failed: $output"
    }
    if {![regexp -line {^total_uv = (\S+)$} $output -> vn_uv] || ![string is double -strict $vn_uv]} {
        fail "tools/noise.tcl printed no total_uv"
    }

    # BLOCK FIGURES
    finish_ngspice $blocks_run
    set blocks_s [expr {([clock milliseconds] - $start) / 1e3}]
    set figures [block_figures blocks.csv]

    # MODEL
    # The comparison runs with the noise off, because the transistors are silent in transient.
    set model_start [clock milliseconds]
    set model [run_model [model_arguments $figures 0]]
    set model_s [expr {([clock milliseconds] - $model_start) / 1e3}]
    set trip_model [need $model trip_model_v model]

    # TRANSISTORS
    finish_ngspice $monitor_run
    set monitor_s [expr {([clock milliseconds] - $start) / 1e3}]
    if {[catch {exec tclsh [file join $root tools monitor.tcl] monitor.csv 2>@1} output]} {
        fail "tools/monitor.tcl failed: $output"
    }
    set trip_transistor [need [printed $output] trip_v monitor]

    # FIGURES
    puts [format "trip_err_mv = %.1f" [trip_error_mv $trip_model $trip_transistor]]
    puts [format "trip_model_v = %.4f" $trip_model]
    puts [format "trip_transistor_v = %.4f" $trip_transistor]
    puts [format "code = %d" [need $model code model]]
    puts [format "vref_mv = %.3f" [expr {1e3 * [dict get $figures vref]}]]
    puts [format "vref_rest_wake_mv = %.3f" [expr {1e3 * [dict get $figures vref_rest_wake]}]]
    puts [format "k = %.6f" [dict get $figures ratio]]
    puts [format "lsb_positive_mv = %.4f" [expr {1e3 * [dict get $figures lsb_positive] * [dict get $figures vdd_wake]}]]
    puts [format "lsb_negative_mv = %.4f" [expr {1e3 * [dict get $figures lsb_negative] * [dict get $figures vdd_wake]}]]
    puts [format "lsb_positive_trip_mv = %.4f" [expr {1e3 * [dict get $figures lsb_positive_trip] * [dict get $figures vdd_trip]}]]
    puts [format "lsb_negative_trip_mv = %.4f" [expr {1e3 * [dict get $figures lsb_negative_trip] * [dict get $figures vdd_trip]}]]
    foreach side {positive negative} {
        set bit 0
        foreach weight [dict get $figures bit_$side] {
            puts [format "bit_%s%d_mv = %.4f" $side $bit [expr {1e3 * $weight * [dict get $figures vdd_trip]}]]
            incr bit
        }
    }
    puts [format "half_down_mv = %.4f" [expr {1e3 * [dict get $figures half_down] * [dict get $figures vdd_wake]}]]
    puts [format "half_up_mv = %.4f" [expr {1e3 * [dict get $figures half_up] * [dict get $figures vdd_wake]}]]
    puts [format "raw_mv = %.3f" [expr {1e3 * [dict get $figures offset_wake]}]]
    puts [format "offset_trip_mv = %.3f" [expr {1e3 * [dict get $figures offset_trip]}]]
    puts [format "search_step_mv = %.3f" [expr {1e3 * max([dict get $figures wake_step], [dict get $figures trip_step])}]]
    puts [format "vdd_wake_v = %.4f" [dict get $figures vdd_wake]]
    puts [format "vdd_trip_v = %.4f" [dict get $figures vdd_trip]]
    puts [format "vn_uv = %.2f" $vn_uv]
    puts [format "vn_noise_uv = %.2f" $vn_noise_uv]
    puts [format "blocks_s = %.1f" $blocks_s]
    puts [format "model_s = %.3f" $model_s]
    puts [format "monitor_s = %.1f" $monitor_s]
}

if {![info exists model_library]} { main }
