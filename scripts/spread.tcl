#!/usr/bin/env tclsh
# usage: tclsh scripts/spread.tcl FILE max|min|code  (one value a line, one line a sample)
source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    if {[llength $argv] != 2} {
        measure::fail "usage: spread.tcl FILE max|min|code"
    }
    lassign $argv name kind
    if {$kind ni {max min code}} {
        measure::fail "spread.tcl: \"$kind\" is not max, min or code"
    }
    set path [measure::path $name]

    lassign [measure::read_rows $path] rows
    if {[llength [lindex $rows 0]] != 1} {
        measure::fail "$path: [llength [lindex $rows 0]] columns, one value a line expected"
    }
    set values [concat {*}$rows]
    set count [llength $values]
    if {$count < 2} {
        measure::fail "$path: $count value, a sigma needs at least 2"
    }

    # trim codes are whole numbers of four bits
    if {$kind eq "code"} {
        foreach value $values {
            if {$value != round($value) || $value < 0 || $value > 15} {
                measure::fail "$path: $value is not a trim code from 0 to 15"
            }
        }
    }

    # sample sigma, n - 1
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set lowest [tcl::mathfunc::min {*}$values]
    set highest [tcl::mathfunc::max {*}$values]

    puts [measure::figure count $count]
    if {$kind eq "code"} {
        set low [expr {$mean - 4 * $sigma}]
        set high [expr {$mean + 4 * $sigma}]
        puts [measure::figure mean $mean]
        puts [measure::figure sigma $sigma]
        puts [measure::figure lowest $lowest]
        puts [measure::figure highest $highest]
        puts [measure::figure low_4sigma $low]
        puts [measure::figure high_4sigma $high]
        puts [measure::figure inside_4sigma [expr {$low >= 0 && $high <= 15}]]
    } else {
        puts [measure::figure worst [expr {$kind eq "max" ? $highest : $lowest}]]
        puts [measure::figure mean $mean]
        puts [measure::figure sigma $sigma]
    }
}
