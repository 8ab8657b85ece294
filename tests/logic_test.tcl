source [file join [file dirname [info script]] .. tools logic.tcl]

set cases_dir [file join $logic::root tests cases logic]
set work [file join $logic::root build tests logic]
set failures 0
set cases 0

proc read_case {name} {
    global cases_dir
    set channel [open [file join $cases_dir $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc check {name condition message} {
    global failures cases
    incr cases
    if {!$condition} {
        puts "FAIL $name: $message"
        incr failures
    }
}

# The reading must fail, with a message that contains words.
proc check_error {name script words} {
    set status [catch {uplevel 1 $script} message]
    check $name [expr {$status == 1 && [string match *$words* $message]}] \
        "expected an error with \"$words\", got status $status: $message"
}

proc bench {top sources {plusargs {}}} {
    return [dict create top $top sources $sources label {logic failures} plusargs $plusargs]
}

# KNOWN COUNTS AMONG OTHER LINES
set text [read_case counts.log]
check counts [expr {[logic::count $text {logic failures}] == 3}] "logic failures read wrong"
check counts [expr {[logic::count $text {reset unknown_outputs}] == 17}] "reset unknown_outputs read wrong"

# MISSING, GARBLED AND REPEATED LINES
check_error no_count {logic::count [read_case no_count.log] {logic failures}} "no line"
check_error garbled {logic::count [read_case garbled.log] {logic failures}} "not a count"
check_error negative {logic::count [read_case garbled.log] {reset unknown_outputs}} "not a count"
check_error empty_value {logic::count [read_case empty_value.log] {logic failures}} "not a count"
check_error twice {logic::count [read_case twice.log] {logic failures}} "2 times"

# BENCHES COMPILED AND RUN
set benches [dict create \
    three [bench three_failures_tb tests/cases/logic/three_failures_tb.sv] \
    fatal [bench fatal_tb tests/cases/logic/fatal_tb.sv] \
    broken [bench broken_tb tests/cases/logic/broken_tb.sv] \
    absent [bench atimon_model_tb {tests/cases/logic/absent_tb.sv rtl/atimon_cal.sv}]]
lassign [logic::run $work $benches] figures errors
check run_three [expr {[dict exists $figures three] && [dict get $figures three] == 3}] "figures $figures"
foreach name {fatal broken absent} words {"run failed" "compile failed" "absent_tb.sv is missing"} {
    check run_$name [expr {![dict exists $figures $name]}] "a bench that failed gave figures $figures"
    check run_$name [expr {[lsearch -glob $errors "$name not read: *$words*"] >= 0}] "errors $errors"
}

# RESET TEST AGAINST AN UNKNOWN DEC
# With DEC unknown from every evaluation, TRIM[5] is unknown from the sign
# cycle and FLAG from the first normal cycle on. Over the testbench's 25
# releases that is 95 samples of TRIM[5] and 21 of FLAG after the EN resets,
# 146 and 52 after the PD resets, and 51 and 31 after the last release, 396 in
# all.
set reset [dict create top atimon_cal_reset_tb label {reset unknown_outputs} \
    sources {tests/logic/atimon_cal_reset_tb.sv rtl/atimon_cal.sv}]
set figures [lindex [logic::run $work [dict create known [dict replace $reset plusargs {}] \
    unknown [dict replace $reset plusargs +dec_unknown]]] 0]
check reset_known [expr {[dict exists $figures known] && [dict get $figures known] == 0}] "figures $figures"
check reset_unknown [expr {[dict exists $figures unknown] && [dict get $figures unknown] == 396}] "figures $figures"

puts "logic_test: $cases cases, $failures failures"
exit [expr {$failures > 0}]
