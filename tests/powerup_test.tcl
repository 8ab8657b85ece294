#!/usr/bin/env tclsh
# tclsh tests/powerup_test.tcl
# Known-answer cases for tools/powerup.tcl on tables from tests/cases/powerup.

set bench powerup
source [file join [file dirname [info script]] harness.tcl]

# IDEAL MACRO
# READY at 90 us, 85 us after EN. The decisions of the rises at 89.5 to 99.5
# are read at 1.8 V and those of 101.5 to 106.5 at 1.50 V.
set figures [run_case typical {-ready 90.0}]
expect typical $figures status 0 0
expect typical $figures flag_wrong 0 0
expect typical $figures ready_us 84.9 85.1
expect typical $figures reads_high 11 11
expect typical $figures reads_low 6 6
expect typical $figures code -1 -1

# EN NEAR HALF OF VDD AT THE START OF THE RAMP, AS THE KIT BUFFER GIVES IT
set figures [run_case en_glitch {-en_glitch 1}]
expect en_glitch $figures ready_us 84.9 85.1
expect en_glitch $figures flag_wrong 0 0

# CODES OF BOTH SIGNS
set figures [run_case positive_code {-code 21}]
expect positive_code $figures code 21 21
set figures [run_case negative_code {-code -31}]
expect negative_code $figures code -31 -31

# FLAG STUCK LOW, AS WITH A DEAD COMPARATOR
set figures [run_case stuck_low {-flag low}]
expect stuck_low $figures flag_wrong 6 6

# FLAG STUCK HIGH, AS WITH A TRIP FAR ABOVE 1.8 V
set figures [run_case stuck_high {-flag high}]
expect stuck_high $figures flag_wrong 11 11
set figures [run_case high_trip {-trip 2.5}]
expect high_trip $figures flag_wrong 11 11

# READY LATE AND READY DROPPING
set figures [run_case late_ready {-ready 97.0}]
expect late_ready $figures flag_wrong 0 0
expect late_ready $figures ready_us 91.9 92.1
expect late_ready $figures reads_high 4 4
set figures [run_case ready_drop {-ready_drop 95.0}]
expect ready_drop $figures flag_wrong 1 1

# BAD INPUT
set figures [run_case no_ready {-ready never}]
expect no_ready $figures status 1 1
set figures [run_case no_en {-en no}]
expect no_en $figures status 1 1
set figures [run_case short_run {-end 100.0}]
expect short_run $figures status 1 1
set figures [run_case garbled {-garble 1}]
expect garbled $figures status 1 1
expect_missing_fails

puts "powerup measurement: $cases checks, $failures failures"
exit [expr {$failures > 0}]
