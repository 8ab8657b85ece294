#!/usr/bin/env tclsh
# tclsh tests/monitor_test.tcl
# Known-answer cases for tools/monitor.tcl on tables from tests/cases/monitor.

set bench monitor
source [file join [file dirname [info script]] harness.tcl]

# IDEAL MACRO AT 1.62 V
set figures [run_case typical {-trip 1.62 -startup 70.0 -n_wait 60}]
expect typical $figures status 0 0
expect typical $figures trip_v 1.6185 1.6205
expect typical $figures wrong_decisions 0 0
expect typical $figures startup_us 69.9 70.1
expect typical $figures n_wait 60 60
expect typical $figures ramp_start_flag 0 0
expect typical $figures ready_flag_wrong 0 0

# START-UP AS THE LATER OF READY AND A SETTLED VREF, IN BOTH ORDERS
set figures [run_case slow_reference {-startup 70.0 -settle 80.0}]
expect slow_reference $figures startup_us 80.0 81.0
expect slow_reference $figures ready_us 69.9 70.1
expect slow_reference $figures vref_settle_us 80.0 81.0
set figures [run_case fast_reference {-startup 70.0 -settle 40.0}]
expect fast_reference $figures startup_us 69.9 70.1
expect fast_reference $figures vref_settle_us 40.0 41.0
set figures [run_case late_dip {-startup 70.0 -settle 20.0 -late_dip 85.0}]
expect late_dip $figures startup_us 86.0 87.0
set figures [run_case slow_bias {-startup 70.0 -settle 20.0 -pb_settle 85.0}]
expect slow_bias $figures startup_us 85.0 86.0
expect slow_bias $figures pb_settle_us 85.0 86.0
set figures [run_case fast_bias {-startup 70.0 -settle 20.0 -pb_settle 30.0}]
expect fast_bias $figures startup_us 69.9 70.1
expect fast_bias $figures pb_settle_us 30.0 31.0
set figures [run_case still_moving {-settle 95.0}]
expect still_moving $figures status 1 1

# WAKE AT 1.40 V, FLAG HIGH FROM READY
set figures [run_case low_wake {-wake 1.40 -trip 1.62}]
expect low_wake $figures wrong_decisions 0 0
expect low_wake $figures trip_v 1.6185 1.6205
expect low_wake $figures ready_flag_wrong 0 0

# WAKE AT 1.40 V, FLAG ONE CYCLE LATE AFTER READY
set figures [run_case late_flag {-wake 1.40 -trip 1.62 -flag_lag 1}]
expect late_flag $figures ready_flag_wrong 1 1
expect late_flag $figures wrong_decisions 1 1
expect late_flag $figures trip_v 1.6185 1.6205

# TRIP TOO HIGH, INSIDE THE RAMP
set figures [run_case high_trip {-trip 1.74}]
expect high_trip $figures trip_v 1.738 1.741
expect high_trip $figures wrong_decisions 30 50

# TRIP ABOVE THE RAMP START
set figures [run_case flag_at_start {-trip 1.78}]
expect flag_at_start $figures ramp_start_flag 1 1
expect flag_at_start $figures trip_v absent absent
expect flag_at_start $figures wrong_decisions 1 1000

# TRIP TOO LOW
set figures [run_case low_trip {-trip 1.50}]
expect low_trip $figures trip_v 1.40 1.50
expect low_trip $figures wrong_decisions 5 100

# STUCK FLAG
set figures [run_case stuck_high {-flag high}]
expect stuck_high $figures wrong_decisions 80 1000
expect stuck_high $figures ready_flag_wrong 1 1
set figures [run_case stuck_low_low_wake {-wake 1.40 -flag low}]
expect stuck_low_low_wake $figures ready_flag_wrong 1 1
set figures [run_case stuck_low {-flag low}]
expect stuck_low $figures trip_v absent absent
expect stuck_low $figures wrong_decisions 10 1000

# WORST KICK IN BOTH ORDERS
set figures [run_case kick_order_a {-kicks {0.7 -1.2 0.3}}]
expect kick_order_a $figures vref_fire_mv -1.21 -1.19
set figures [run_case kick_order_b {-kicks {-1.2 0.7 0.3}}]
expect kick_order_b $figures vref_fire_mv -1.21 -1.19
set figures [run_case kick_order_c {-kicks {0.3 1.9 -1.2}}]
expect kick_order_c $figures vref_fire_mv 1.89 1.91

# REPEATED TIME POINT, AS NGSPICE WRITES AT BREAKPOINTS
set figures [run_case repeated {-repeat 1}]
expect repeated $figures status 0 0
expect repeated $figures trip_v 1.6185 1.6205

# BAD INPUT
set figures [run_case backwards {-backwards 1}]
expect backwards $figures status 1 1
set figures [run_case no_ready {-ready no}]
expect no_ready $figures status 1 1
set figures [run_case garbled {-garble 1}]
expect garbled $figures status 1 1
expect_missing_fails

puts "monitor measurement: $cases checks, $failures failures"
exit [expr {$failures > 0}]
