#!/usr/bin/env tclsh
# usage: tclsh scripts/zerotc.tcl CODE PIN_V FILE [CODE PIN_V FILE ...]  (FILE: the tc testbench's wrdata with TRIM_V held at CODE, PIN_V its 27 C pin reading)
source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc box_ppm {temperatures voltages} {
    set mean [expr {[tcl::mathop::+ {*}$voltages] / double([llength $voltages])}]
    set spread [expr {[tcl::mathfunc::max {*}$voltages] - [tcl::mathfunc::min {*}$voltages]}]
    set span [expr {[tcl::mathfunc::max {*}$temperatures] - [tcl::mathfunc::min {*}$temperatures]}]
    return [expr {$spread / ($mean * $span) * 1e6}]
}

measure::main {
    if {[llength $argv] < 9 || [llength $argv] % 3 != 0} {
        measure::fail "usage: zerotc.tcl CODE PIN_V FILE \[CODE PIN_V FILE ...\], at least three codes"
    }

    # one sweep a code, all on the same temperatures
    set held {}
    set grid {}
    foreach {code pin name} $argv {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            measure::fail "TRIM_V code \"$code\" is not 0 to 15"
        }
        set code [scan $code %d]
        if {[dict exists $held $code]} {
            measure::fail "TRIM_V code $code given twice"
        }
        set pin [measure::number $pin "pin voltage at code $code"]
        if {$pin <= 0} {
            measure::fail "pin voltage at code $code is not positive"
        }
        set path [measure::path $name]
        lassign [measure::vectors [measure::read_rows $path] 1 $path] temperatures vectors
        if {[llength $vectors] != 1} {
            measure::fail "$path: [llength $vectors] vectors, expected VREF alone"
        }
        if {[llength $temperatures] < 3} {
            measure::fail "$path: [llength $temperatures] points, at least 3 needed"
        }
        if {$grid eq ""} {
            set grid $temperatures
        } elseif {$temperatures ne $grid} {
            measure::fail "$path: temperatures differ from those of the first file"
        }
        if {[tcl::mathfunc::min {*}[lindex $vectors 0]] <= 0} {
            measure::fail "$path: VREF not positive"
        }
        dict set held $code [list $pin [lindex $vectors 0]]
    }
    if {[tcl::mathfunc::max {*}$grid] - [tcl::mathfunc::min {*}$grid] <= 0} {
        measure::fail "no temperature span"
    }
    set codes [lsort -integer [dict keys $held]]
    for {set index 1} {$index < [llength $codes]} {incr index} {
        if {[lindex $codes $index] != [lindex $codes [expr {$index - 1}]] + 1} {
            measure::fail "TRIM_V codes [join $codes ", "] are not consecutive"
        }
    }

    # VREF between two codes interpolated point by point, in steps of a thousandth of a code
    set best ""
    foreach low [lrange $codes 0 end-1] {
        lassign [dict get $held $low] low_pin low_vref
        lassign [dict get $held [expr {$low + 1}]] high_pin high_vref
        for {set step 0} {$step <= 1000} {incr step} {
            set fraction [expr {$step / 1000.0}]
            set voltages [lmap a $low_vref b $high_vref {expr {$a + $fraction * ($b - $a)}}]
            set ppm [box_ppm $grid $voltages]
            if {$best eq "" || $ppm < [lindex $best 0]} {
                set best [list $ppm [expr {$low + $fraction}] [expr {$low_pin + $fraction * ($high_pin - $low_pin)}]]
            }
        }
    }
    lassign $best ppm code pin
    if {$code <= [lindex $codes 0] + 0.001 || $code >= [lindex $codes end] - 0.001} {
        measure::fail "least box TC at code [format %.3f $code], the end of codes [lindex $codes 0] to [lindex $codes end]"
    }

    puts [measure::figure zero_tc_code $code]
    puts [measure::figure zero_tc_ppm $ppm]
    puts [measure::figure vref_target_v $pin]
}
