#!/usr/bin/env tclsh
# usage: tclsh scripts/noise.tcl FILE  (ascii rawfile of an ngspice noise1 plot written with sqrnoise set)
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# header, names and values of the rawfile
proc read_raw {path} {
    if {![file isfile $path]} {
        measure::fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set names {}
    set kinds {}
    set lines [split $text \n]
    set index 0
    foreach line $lines {
        incr index
        if {$line eq "Variables:"} {
            break
        }
        if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            dict set header $key [string trim $value]
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            measure::fail "$path: no \"$key\" line before the variables"
        }
    }
    if {![string match "Noise Spectral Density*" [dict get $header Plotname]]} {
        measure::fail "$path: plot \"[dict get $header Plotname]\" is not a noise spectrum"
    }
    if {[dict get $header Flags] ne "real"} {
        measure::fail "$path: flags \"[dict get $header Flags]\", real values expected"
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $count] || $count < 2 || ![string is integer -strict $points] || $points < 2} {
        measure::fail "$path: $count variables and $points points"
    }

    # names may hold spaces, so each line is split on its tabs
    for {set column 0} {$column < $count} {incr column} {
        set fields [split [string trim [lindex $lines $index] \t] \t]
        if {[llength $fields] != 3 || [lindex $fields 0] ne $column} {
            measure::fail "$path line [expr {$index + 1}]: variable $column not read"
        }
        lappend names [lindex $fields 1]
        lappend kinds [lindex $fields 2]
        incr index
    }
    if {[lindex $lines $index] ne "Values:"} {
        measure::fail "$path line [expr {$index + 1}]: \"Values:\" expected"
    }

    set tokens [regexp -all -inline {\S+} [join [lrange $lines [expr {$index + 1}] end] \n]]
    if {[llength $tokens] != $points * ($count + 1)} {
        measure::fail "$path: [llength $tokens] numbers for $points points of $count variables"
    }
    set rows {}
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] ne $point} {
            measure::fail "$path: point $point not found"
        }
        set row {}
        foreach token [lrange $tokens [expr {$position + 1}] [expr {$position + $count}]] {
            lappend row [measure::number $token "$path, point $point"]
        }
        lappend rows $row
        incr position [expr {$count + 1}]
    }
    return [list $names $kinds $rows]
}

# integral of the density over one segment, clipped to low..high: a power law where both ends
# have the same sign, else a straight line
proc segment {f1 s1 f2 s2 low high} {
    set a [expr {max($f1, $low)}]
    set b [expr {min($f2, $high)}]
    if {$b <= $a} {
        return 0.0
    }
    if {$s1 * $s2 > 0} {
        set power [expr {log($s2 / $s1) / log($f2 / $f1)}]
        if {abs($power + 1) < 1e-9} {
            return [expr {$s1 * $f1 * log($b / $a)}]
        }
        return [expr {$s1 / ($power + 1) * ($b * pow($b / $f1, $power) - $a * pow($a / $f1, $power))}]
    }
    set slope [expr {($s2 - $s1) / ($f2 - $f1)}]
    return [expr {($s1 - $slope * $f1) * ($b - $a) + $slope * ($b * $b - $a * $a) / 2}]
}

proc band {frequencies densities low high} {
    set total 0.0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set total [expr {$total + [segment [lindex $frequencies $index-1] [lindex $densities $index-1] \
                [lindex $frequencies $index] [lindex $densities $index] $low $high]}]
    }
    return $total
}

proc spot {frequencies densities frequency} {
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f1 [lindex $frequencies $index-1]
        set f2 [lindex $frequencies $index]
        if {$frequency >= $f1 && $frequency <= $f2} {
            set s1 [lindex $densities $index-1]
            set s2 [lindex $densities $index]
            if {$s1 * $s2 > 0} {
                return [expr {$s1 * pow($s2 / $s1, log($frequency / $f1) / log($f2 / $f1))}]
            }
            return [expr {$s1 + ($s2 - $s1) * ($frequency - $f1) / ($f2 - $f1)}]
        }
    }
}

measure::main {
    if {[llength $argv] != 1} {
        measure::fail "usage: noise.tcl FILE"
    }
    set path [measure::path [lindex $argv 0]]
    lassign [read_raw $path] names kinds rows

    if {[lindex $names 0] ne "frequency"} {
        measure::fail "$path: the scale is \"[lindex $names 0]\", not frequency"
    }
    set frequencies {}
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency <= 0 || ([llength $frequencies] && $frequency <= [lindex $frequencies end])} {
            measure::fail "$path: frequency $frequency out of order"
        }
        lappend frequencies $frequency
    }

    # The per-device totals that ngspice gives for OSDI devices are wrong, so the output noise is
    # summed from each device's own sources. A name is a device's total when other names extend it
    # by "_" and a source name, and a name that extends no total is refused.
    set known {}
    foreach name [lrange $names 1 end] {
        dict set known $name 1
    }
    set totals {}
    foreach name [dict keys $known] {
        foreach cut [regexp -all -indices -inline _ $name] {
            set head [string range $name 0 [lindex $cut 0]-1]
            if {[dict exists $known $head]} {
                dict set totals $head 1
            }
        }
    }
    set spectrum -1
    set sources {}
    for {set column 1} {$column < [llength $names]} {incr column} {
        set name [lindex $names $column]
        if {[lindex $kinds $column] ne "voltage^2-density"} {
            measure::fail "$path: $name is \"[lindex $kinds $column]\", V^2/Hz expected (set sqrnoise)"
        }
        if {$name eq "onoise_spectrum"} {
            set spectrum $column
            continue
        }
        if {$name eq "inoise_spectrum" || [dict exists $totals $name]} {
            continue
        }
        set device ""
        foreach cut [regexp -all -indices -inline _ $name] {
            set head [string range $name 0 [lindex $cut 0]-1]
            if {[dict exists $totals $head]} {
                set device $head
            }
        }
        if {$device eq ""} {
            measure::fail "$path: $name is neither a device total nor one of its sources"
        }
        lappend sources $column
    }
    if {$spectrum < 0} {
        measure::fail "$path: no onoise_spectrum"
    }
    if {[llength $sources] == 0} {
        measure::fail "$path: no noise source"
    }

    set bands {lf 0.1 10 hf 10 100e3}
    foreach {label low high} $bands {
        if {$low < [lindex $frequencies 0] * (1 - 1e-9) || $high > [lindex $frequencies end] * (1 + 1e-9)} {
            measure::fail "$path: [lindex $frequencies 0] to [lindex $frequencies end] Hz does not cover $low to $high Hz"
        }
    }

    # sum of the sources, and the part of the sources whose band noise is negative
    set summed [lrepeat [llength $rows] 0.0]
    set negative {lf 0.0 hf 0.0}
    set negative_sources 0
    foreach column $sources {
        set densities {}
        foreach row $rows {
            lappend densities [lindex $row $column]
        }
        if {[tcl::mathfunc::min {*}$densities] < 0} {
            incr negative_sources
        }
        foreach {label low high} $bands {
            set part [band $frequencies $densities $low $high]
            if {$part < 0} {
                dict set negative $label [expr {[dict get $negative $label] + $part}]
            }
        }
        set index 0
        foreach density $densities {
            lset summed $index [expr {[lindex $summed $index] + $density}]
            incr index
        }
    }

    # ngspice's own sum must agree, or a source was lost or counted twice
    set reference {}
    foreach row $rows {
        lappend reference [lindex $row $spectrum]
    }
    set results {}
    foreach {label low high} $bands {
        set variance [band $frequencies $summed $low $high]
        set check [band $frequencies $reference $low $high]
        if {$variance <= 0} {
            measure::fail "$path: the sources sum to $variance V^2 from $low to $high Hz"
        }
        if {abs($variance / $check - 1) > 0.01} {
            measure::fail "$path: the sources give $variance V^2 from $low to $high Hz, onoise_spectrum $check"
        }
        dict set results $label [expr {sqrt($variance) * 1e6}]
    }
    set density [spot $frequencies $summed 1e3]
    if {$density <= 0} {
        measure::fail "$path: the sources sum to $density V^2/Hz at 1 kHz"
    }

    puts [measure::figure noise_lf_uv [dict get $results lf]]
    puts [measure::figure noise_hf_uv [dict get $results hf]]
    puts [measure::figure noise_1khz_nv [expr {sqrt($density) * 1e9}]]
    puts [measure::figure negative_lf_uv [expr {sqrt(abs([dict get $negative lf])) * 1e6}]]
    puts [measure::figure negative_hf_uv [expr {sqrt(abs([dict get $negative hf])) * 1e6}]]
    puts [measure::figure negative_sources $negative_sources]
}
