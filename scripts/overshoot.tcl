#!/usr/bin/env tclsh
# usage: tclsh scripts/overshoot.tcl FILE T0 [NAME]  (wrdata of a tran, time in s then one signal; prints NAME = overshoot in % of the step at T0, default overshoot_pct)
source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        measure::fail "usage: overshoot.tcl FILE T0 \[NAME\]"
    }
    lassign $argv name start figure
    if {$figure eq ""} {
        set figure overshoot_pct
    }
    if {![regexp {^[A-Za-z_]\w*$} $figure]} {
        measure::fail "overshoot.tcl: \"$figure\" is not a figure name"
    }
    set path [measure::path $name]
    set start [measure::number $start "overshoot.tcl T0"]

    lassign [measure::vectors [measure::read_rows $path] 1 $path] times signals
    if {[llength $signals] != 1} {
        measure::fail "$path: [llength $signals] signals, exactly one expected"
    }
    set signal [lindex $signals 0]
    if {[llength $times] < 3} {
        measure::fail "$path: [llength $times] points, at least 3 needed"
    }
    if {[lindex $times 0] >= $start || [lindex $times end] <= $start} {
        measure::fail "$path: T0 = $start s is not inside the data"
    }

    # value at T0, interpolated
    set index 0
    while {[lindex $times [expr {$index + 1}]] < $start} {
        incr index
    }
    set time_before [lindex $times $index]
    set time_after [lindex $times [expr {$index + 1}]]
    set value_before [lindex $signal $index]
    set fraction [expr {($start - $time_before) / ($time_after - $time_before)}]
    set initial [expr {$value_before + $fraction * ([lindex $signal [expr {$index + 1}]] - $value_before)}]

    # the step's final value is the last sample, which must have settled
    set final [lindex $signal end]
    set step [expr {$final - $initial}]
    if {abs($step) <= 1e-9 * max(abs($initial), abs($final), 1e-30)} {
        measure::fail "$path: no step, the signal ends where it was at T0"
    }

    set peak 0.0
    foreach time $times value $signal {
        if {$time >= $start} {
            set beyond [expr {($value - $final) / $step}]
            if {$beyond > $peak} {
                set peak $beyond
            }
        }
    }
    puts [measure::figure $figure [expr {100.0 * $peak}]]
}
