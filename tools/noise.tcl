#!/usr/bin/env tclsh
# Usage: tclsh tools/noise.tcl OPFILE, where OPFILE holds one "name = value" line (SI units, '#' starts a comment) for each of temperature_k, cload_f and m1, m2, m3 .gm .gds .n .kf .w .l

set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]

# The flicker integral starts at 1 mHz, the start of the refnoise bench's .noise sweep, so that
# both integrate the same band. A 1/f density has no finite integral down to 0 Hz.
set flicker_low_hz 1e-3

# PLAUSIBLE RANGES
# A value outside its range is taken as a missing or wrong scale (27.8 written for 27.8e-12).
# gm and gds cover weak inversion from femtoamps to tens of microamps, and gds reaches down to
# the femtosiemens of a long M1. n is a weak-inversion slope factor. The temperature is the kit's
# range in kelvin, so a figure in Celsius fails. kf is the gate-referred constant of the
# reference paper's eq. (14) in V^2 m^2, whose 180 nm values lie near 1e-23.
array set range {
    temperature_k {200 450}
    cload_f {1e-15 1e-10}
    gm {1e-15 1e-3}
    gds {1e-18 1e-3}
    n {1.0 2.5}
    kf {1e-28 1e-20}
    w {1e-7 1e-2}
    l {1e-8 1e-3}
}
set devices {m1 m2 m3}
set quantities {gm gds n kf w l}

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

# READ
if {$argc != 1} {
    fail "usage: tclsh tools/noise.tcl OPFILE"
}
set path [lindex $argv 0]
if {[catch {open $path r} channel]} {
    fail "cannot read $path"
}
set text [read $channel]
close $channel
if {$text eq ""} {
    fail "$path is empty"
}
if {[string index $text end] ne "\n"} {
    fail "$path is truncated (its last line has no end)"
}

set required {temperature_k cload_f}
foreach device $devices {
    foreach quantity $quantities {
        lappend required $device.$quantity
    }
}

set number 0
foreach line [split [string trimright $text \n] \n] {
    incr number
    set line [string trim [regsub {#.*} $line {}]]
    if {$line eq ""} continue
    if {![regexp {^([a-z0-9_.]+)\s*=\s*(\S+)$} $line -> key value]} {
        fail "line $number of $path is not 'name = value': $line"
    }
    if {$key ni $required} {
        fail "line $number of $path: unknown quantity $key"
    }
    if {[info exists op($key)]} {
        fail "line $number of $path: $key given twice"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "line $number of $path: $key = $value is not a number"
    }
    if {$value <= 0} {
        fail "line $number of $path: $key = $value must be positive"
    }
    set kind [lindex [split $key .] end]
    lassign $range($kind) low high
    if {$value < $low || $value > $high} {
        fail "line $number of $path: $key = $value lies outside $low to $high, so its scale is wrong"
    }
    set op($key) $value
}
foreach key $required {
    if {![info exists op($key)]} {
        fail "$path gives no $key"
    }
}

# SMALL-SIGNAL GAINS
# Nodal analysis of VG and VREF with M3's gate on its source and no body effect, as in the
# reference paper's small-signal model. The gains of M1 and M2 are its eqs. (10) and (7). Its
# eq. (4) as printed is the gain from M3 to VG, so M3's gain to VREF is derived here instead.
foreach device $devices {
    foreach quantity $quantities {
        set $quantity\($device) $op($device.$quantity)
    }
}
set det [expr {$gds(m1)*($gds(m2) + $gds(m3) + $gm(m2)) + $gds(m2)*$gds(m3) + $gds(m2)*$gm(m1)
    + $gds(m3)*$gm(m2) + $gm(m1)*$gm(m2)}]
set gain(m1) [expr {-($gds(m2) + $gds(m3) + $gm(m2))/$det}]
set gain(m2) [expr {($gds(m3) + $gm(m1))/$det}]
set gain(m3) [expr {($gm(m2) + $gds(m2) - $gm(m1))/$det}]

# DOMINANT POLE
# The output resistance is the magnitude of M1's gain, which injects at VREF. The reference
# paper's eq. (18) as printed has gds1 where this has gds2.
set rout [expr {abs($gain(m1))}]
set fp [expr {1.0/(2*$pi*$rout*$op(cload_f))}]
if {$fp <= $flicker_low_hz} {
    fail "dominant pole at $fp Hz lies below the flicker integral's start at $flicker_low_hz Hz"
}

# INTEGRALS
# One pole over the whole band: pi/2 f_P for white noise, and for 1/f noise from the low limit
# ln(f_P/f_low) + ln(1 + (f_low/f_P)^2)/2.
set kelvin $op(temperature_k)
set white_band [expr {$pi/2*$fp}]
set flicker_band [expr {log($fp/$flicker_low_hz) + 0.5*log(1 + ($flicker_low_hz/$fp)**2)}]
set thermal_sum 0.0
set flicker_sum 0.0
foreach device $devices {
    set current_density [expr {2*$boltzmann*$kelvin*$n($device)*$gm($device)}]
    set thermal($device) [expr {$current_density*$gain($device)**2*$white_band}]
    set flicker_coefficient [expr {$gm($device)**2*$kf($device)/($w($device)*$l($device))}]
    set flicker($device) [expr {$flicker_coefficient*$gain($device)**2*$flicker_band}]
    set thermal_sum [expr {$thermal_sum + $thermal($device)}]
    set flicker_sum [expr {$flicker_sum + $flicker($device)}]
}

set largest ""
foreach device $devices {
    set power [expr {$thermal($device) + $flicker($device)}]
    if {$largest eq "" || $power > $largest_power} {
        set largest $device
        set largest_power $power
    }
}

# REPORT
proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
figure fp_hz $fp
figure thermal_uv [expr {sqrt($thermal_sum)*1e6}]
figure flicker_uv [expr {sqrt($flicker_sum)*1e6}]
figure total_uv [expr {sqrt($thermal_sum + $flicker_sum)*1e6}]
figure rout_ohm $rout
foreach device $devices {
    figure thermal_${device}_uv [expr {sqrt($thermal($device))*1e6}]
    figure flicker_${device}_uv [expr {sqrt($flicker($device))*1e6}]
}
figure flicker_low_hz $flicker_low_hz
puts "largest = $largest"
