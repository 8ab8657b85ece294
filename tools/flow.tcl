namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {slow ss_100C_1v40 fast ff_n40C_1v95}
}

# REPORT READING
proc flow::read_file {path} {
    if {![file isfile $path]} {
        error "[file tail $path] is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Lines from "== NAME ==" to the next section mark.
proc flow::section {text name} {
    set lines {}
    set found 0
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^== (\w+) ==$} $line -> mark]} {
            set inside [expr {$mark eq $name}]
            if {$inside} {
                incr found
            }
        } elseif {$inside} {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error [expr {$found ? "section $name appears $found times" : "no section $name"}]
    }
    return $lines
}

# Smallest slack of the paths in a section. A path's status must agree with
# the sign of its slack, so that a mangled sign is caught.
proc flow::worst_slack {text name} {
    set worst {}
    foreach line [section $text $name] {
        if {![string match "*slack (*" $line]} continue
        if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack status]} {
            error "section $name: unreadable slack \"[string trim $line]\""
        }
        if {($slack < 0) != ($status eq "VIOLATED")} {
            error "section $name: slack $slack marked $status"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "section $name: no path"
    }
    return $worst
}

# Exactly one line "LABEL N" in the section.
proc flow::count {text name label} {
    set values {}
    foreach line [section $text $name] {
        set line [string trim $line]
        if {[regexp {^(\S+)(.*)$} $line -> first rest] && $first eq $label} {
            lappend values [string trim $rest]
        }
    }
    if {[llength $values] != 1} {
        error "section $name: $label printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "section $name: \"$label $value\" is not a count"
    }
    return [scan $value %d]
}

# The detailed router's check writes one "violation type:" line per violation
# and nothing when the layout is clean.
proc flow::route_violations {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string match "violation type:*" $line]} {
            incr count
        }
    }
    if {$count == 0 && [string trim $text] ne ""} {
        error "route check: no violation in a report that is not empty"
    }
    return $count
}

# Items of KLayout's report database. A database without rule categories
# means that the rule deck did not run.
proc flow::drc_items {text} {
    if {![regexp {<report-database>(.*)<items>(.*)</items>\s*</report-database>} $text -> rules items]} {
        error "DRC report is not a whole report database"
    }
    if {![string match "*<category>*" $rules]} {
        error "DRC report has no rule categories"
    }
    return [regexp -all {<item>} $items]
}

# Figures from timing_slow.rpt, timing_fast.rpt, checks.rpt, route_drc.rpt
# and drc.lyrdb in a folder.
proc flow::read_reports {folder} {
    variable corners
    set figures [dict create violations {}]
    set electrical 0
    foreach {corner library} $corners {
        set text [read_file [file join $folder timing_$corner.rpt]]
        dict set figures setup_slack_${corner}_ns [worst_slack $text SETUP]
        dict set figures hold_slack_${corner}_ns [worst_slack $text HOLD]
        incr electrical [count $text LIMITS max_slew_violations]
        incr electrical [count $text LIMITS max_capacitance_violations]
    }
    set route [route_violations [read_file [file join $folder route_drc.rpt]]]
    set antenna [count [read_file [file join $folder checks.rpt]] ANTENNA antenna_violations]
    set drc [drc_items [read_file [file join $folder drc.lyrdb]]]
    dict set figures route_violations $route
    dict set figures antenna_violations $antenna
    dict set figures drc_violations $drc
    dict set figures electrical_violations $electrical
    dict set figures violations [expr {$route + $antenna + $drc + $electrical}]
    return $figures
}

# FLOW
proc flow::run {work} {
    variable root
    variable corners
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set orfs [file join $work orfs]
    file delete -force $orfs
    file mkdir $orfs

    # abc hangs under a long TMPDIR.
    set ::env(TMPDIR) /tmp
    set log [file join $work flow.log]
    if {[catch {exec make -C $orfs -f $::env(FLOW_HOME)/Makefile \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$orfs NUM_CORES=2 \
            finish drc >& $log}]} {
        error "the OpenROAD flow failed, see $log"
    }

    set results [file join $orfs results sky130hd atimon_cal base]
    file copy -force [file join $orfs reports sky130hd atimon_cal base 6_drc.lyrdb] \
        [file join $work drc.lyrdb]
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_SDC) [file join $root flow constraint.sdc]
    set ::env(FLOW_ROUTE_DRC) [file join $work route_drc.rpt]
    set lib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    foreach {corner library} $corners {
        set ::env(FLOW_LIB) [file join $lib_dir sky130_fd_sc_hd__$library.lib]
        openroad [file join $root flow timing.tcl] [file join $work timing_$corner.rpt]
    }
    file delete [file join $work route_drc.rpt]
    openroad [file join $root flow checks.tcl] [file join $work checks.rpt]
    return [read_reports $work]
}

proc flow::openroad {script report} {
    if {[catch {exec openroad -exit -no_init -threads 1 $script >& $report}]} {
        error "openroad [file tail $script] failed, see $report"
    }
}

proc flow::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build flow]
    }
    file mkdir $work
    if {[catch {run $work} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    dict for {figure value} $figures {
        puts "$figure = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    flow::main
}
