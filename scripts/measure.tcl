namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc measure::fail {message} {
    puts stderr $message
    exit 1
}

# run the body and turn any tcl error into a one-line reason
proc measure::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        fail [lindex [split $message \n] 0]
    }
    exit 0
}

proc measure::path {name} {
    if {[file pathtype $name] eq "relative" && [info exists ::env(SIGNOFF_DIR)]
            && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

# why a GDS stream cannot be read, or "" when it starts with a HEADER record
# (length 6, type 0, data type 2)
proc measure::gds_problem {path} {
    if {![file exists $path]} {
        return "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path] || [catch {open $path rb} channel]} {
        return "$path: not a readable file"
    }
    set start [read $channel 4]
    close $channel
    if {$start ne "\x00\x06\x00\x02"} {
        return "$path: not a GDS stream, no HEADER record at its start"
    }
    return ""
}

proc measure::is_number {token} {
    variable number_pattern
    return [regexp $number_pattern $token]
}

# decimal only: tcl would read 010 as octal and accepts nan and inf
proc measure::number {token what} {
    if {![is_number $token]} {
        fail "$what: not a number \"$token\""
    }
    set value [scan $token %g]
    if {abs($value) > 1.7976931348623157e308} {
        fail "$what: out of range \"$token\""
    }
    return $value
}

# Rows of numbers from a wrdata file or plain columns. Blank lines and lines
# starting with # are skipped. A names line (set wr_vecnames) is taken only
# before the first row and must name every column.
proc measure::read_rows {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open"
    }
    set rows {}
    set names {}
    set width 0
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] eq "#"} {
            continue
        }
        if {[llength $rows] == 0 && [llength $names] == 0 && [is_names $tokens]} {
            set names $tokens
            continue
        }
        set row {}
        foreach token $tokens {
            lappend row [number $token "$path line $line_number"]
        }
        if {$width == 0} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            fail "$path line $line_number: [llength $row] columns, earlier lines have $width"
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] == 0} {
        fail "$path: no data"
    }
    if {[llength $names] > 0 && [llength $names] != $width} {
        fail "$path: [llength $names] names for $width columns"
    }
    return [list $rows $names]
}

proc measure::is_names {tokens} {
    foreach token $tokens {
        if {[is_number $token] || [regexp -nocase {^[-+]?(nan|inf)} $token]} {
            return 0
        }
    }
    return 1
}

# Split the table into its scale and vectors of `width` columns each (1 real,
# 2 complex). wrdata repeats the scale before every vector unless
# wr_singlescale is set; that layout is recognised from the names line, or
# without one from the repeated columns matching the first in every row.
proc measure::vectors {table width {path ""}} {
    lassign $table rows names
    set columns [llength [lindex $rows 0]]
    set step [expr {$width + 1}]

    set repeated [expr {$columns > $step && $columns % $step == 0}]
    if {$repeated && [llength $names] > 0} {
        for {set column $step} {$column < $columns} {incr column $step} {
            if {[lindex $names $column] ne [lindex $names 0]} {
                set repeated 0
            }
        }
    }
    if {$repeated} {
        foreach row $rows {
            set scale [lindex $row 0]
            for {set column $step} {$column < $columns} {incr column $step} {
                if {[lindex $row $column] != $scale} {
                    if {[llength $names] > 0} {
                        fail "$path: repeated scale columns differ at scale $scale"
                    }
                    set repeated 0
                }
            }
            if {!$repeated} {
                break
            }
        }
    }

    if {$repeated} {
        set starts {}
        for {set column 1} {$column < $columns} {incr column $step} {
            lappend starts $column
        }
    } else {
        if {$columns < $step || ($columns - 1) % $width != 0} {
            fail "$path: $columns columns do not hold a scale and vectors of $width"
        }
        set starts {}
        for {set column 1} {$column < $columns} {incr column $width} {
            lappend starts $column
        }
    }

    set scale {}
    foreach row $rows {
        lappend scale [lindex $row 0]
    }
    set vectors {}
    foreach start $starts {
        set vector {}
        set last [expr {$start + $width - 1}]
        foreach row $rows {
            if {$width == 1} {
                lappend vector [lindex $row $start]
            } else {
                lappend vector [lrange $row $start $last]
            }
        }
        lappend vectors $vector
    }
    return [list $scale $vectors]
}

proc measure::figure {name value} {
    return "$name = [format %.6g $value]"
}
