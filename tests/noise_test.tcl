#!/usr/bin/env tclsh
# tclsh tests/noise_test.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set tool [file join $root tools noise.tcl]
set cases [file join $root tests cases noise]
set work [file join $root build tests noise]
file mkdir $work
set checks 0
set failures 0
set misses 0

# A published figure that the closed form does not reproduce within 1% stays here, printed with
# the figure found, and does not fail the test.
set listed_misses {
    paper:flicker_uv
    paper:thermal_m1_uv
    paper:thermal_m2_uv
    paper:thermal_m3_uv
}

proc run {name arguments} {
    global tool work
    set status [catch {exec tclsh $tool {*}$arguments 2> [file join $work $name.err]} output]
    set result [dict create status $status lines 0]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set result $figure $value
            dict incr result lines
        }
    }
    set channel [open [file join $work $name.err]]
    dict set result message [string trim [read $channel]]
    close $channel
    return $result
}

proc run_case {name} {
    global cases
    return [run $name [list [file join $cases $name.op]]]
}

proc fail {text} {
    global failures
    puts "FAIL $text"
    incr failures
}

# The figure must lie within a relative tolerance of the expected value.
proc expect {name result figure expected tolerance} {
    global checks misses listed_misses
    incr checks
    if {[dict get $result status] != 0} {
        fail "$name: exit status [dict get $result status]: [dict get $result message]"
        return
    }
    if {![dict exists $result $figure]} {
        fail "$name: no $figure"
        return
    }
    set value [dict get $result $figure]
    set error [expr {($value - $expected)/$expected}]
    if {abs($error) <= $tolerance} {
        if {"$name:$figure" in $listed_misses} {
            puts "MET listed miss $name: $figure = $value, expected $expected"
        }
        return
    }
    set text [format "%s: %s = %s, expected %s (%+.1f%%)" $name $figure $value $expected [expr {100*$error}]]
    if {"$name:$figure" in $listed_misses} {
        puts "MISS $text"
        incr misses
    } else {
        fail $text
    }
}

proc expect_largest {name result device} {
    global checks
    incr checks
    set found [expr {[dict exists $result largest] ? [dict get $result largest] : "none"}]
    if {$found ne $device} {
        fail "$name: largest = $found, expected $device"
    }
}

proc expect_refused {name result} {
    global checks
    incr checks
    if {[dict get $result status] == 0} {
        fail "$name: passed"
    } elseif {[dict get $result lines] > 0} {
        fail "$name: printed [dict get $result lines] figures before failing"
    } elseif {![string match "noise: *" [dict get $result message]]} {
        fail "$name: no message"
    }
}

# PUBLISHED 180 NM REFERENCE
# Section II and Tables I and II of Analysis of Intrinsic Noise for 3T CMOS Voltage References.
# The tool's M3 gain is derived from the small-signal model and differs from the paper's eq. (4),
# so Table II's shares are not expected to hold.
set result [run_case paper]
expect paper $result fp_hz 11.11 0.01
expect paper $result thermal_uv 99.39 0.01
expect paper $result flicker_uv 5.56 0.01
expect paper $result total_uv 99.55 0.01
expect paper $result thermal_m1_uv 67.98 0.01
expect paper $result thermal_m2_uv 25.38 0.01
expect paper $result thermal_m3_uv 67.86 0.01
expect_largest paper $result m1

# WORKED CASE
# gm 1, 1.2 and 0.8 uS, gds 0.1, 0.2 and 0.05 uS, n 1, 300 K, 1 pF, K_F/(WL) 1e-12 V^2.
# The determinant is 1.615 pS^2, so the gains are 1.45, 1.05 and 0.4 uS over it (M1, M2, M3),
# R_out is 897.83 kOhm and f_P is 177.266 kHz. M3's gain would be 1.1 uS over it with the sign of
# gm1 swapped, and 2.15 uS with the paper's eq. (4).
set result [run_case unit]
expect unit $result fp_hz 177265.7 0.001
expect unit $result rout_ohm 897832.8 0.001
expect unit $result thermal_uv 56.059 0.001
expect unit $result thermal_m1_uv 43.121 0.001
expect unit $result thermal_m2_uv 34.206 0.001
expect unit $result thermal_m3_uv 10.640 0.001
expect unit $result flicker_uv 5.2552 0.001
expect unit $result flicker_m3_uv 0.86353 0.001
expect unit $result total_uv 56.305 0.001
expect_largest unit $result m1

# LARGEST CONTRIBUTOR, BOTH ORDERS
# The same circuit with n = 2 on M1 in one case and on M2 in the other.
set result [run_case largest_m1]
expect largest_m1 $result thermal_m1_uv 60.982 0.001
expect_largest largest_m1 $result m1
set result [run_case largest_m2]
expect largest_m2 $result thermal_m2_uv 48.374 0.001
expect_largest largest_m2 $result m2

# BAD INPUT
foreach name {
    missing_device missing_gm missing_gds not_number nan negative zero truncated empty
    unscaled_gm unscaled_cload unscaled_length celsius duplicate unknown_key no_equals
} {
    expect_refused $name [run_case $name]
}
expect_refused absent [run absent [list [file join $cases absent.op]]]
expect_refused no_argument [run no_argument {}]

# COMPARISON TABLE
# The worked case against a bench figure of 70 uV, so the ratio is 56.305/70.
incr checks
set table [file join $cases table]
if {[catch {exec tclsh [file join $root tools noisetable.tcl] [file join $table good]} output]} {
    fail "table good: $output"
} elseif {![regexp {\| good \| 1.773e\+05 \| 1.8e\+05 \| 56.06 \| 5.26 \| 56.30 \| 70.00 \| 0.804 \| m1 \|} $output]} {
    fail "table good: $output"
}
foreach name {no_vn no_op twice} {
    incr checks
    if {![catch {exec tclsh [file join $root tools noisetable.tcl] [file join $table $name] 2>@1} output]} {
        fail "table $name: passed"
    }
}

puts "noise tool: $checks checks, $failures failures, $misses listed misses"
exit [expr {$failures > 0}]
