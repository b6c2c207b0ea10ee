# GDS writer for the rules cases, sourced with a case into a child
# interpreter. Coordinates are in um on a 1 nm database unit. A case opens
# each cell with cell, draws into it and ends with write.
namespace eval gds {
    variable layers {
        activ 1/0 psd 14/0 nsd_block 7/21 nwell 31/0 pwell_block 46/21 cont 6/0
        metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 topmetal2 134/0
    }
    variable names {}
    variable bodies
    variable current ""
}

proc gds::record {type kind {data ""}} {
    if {[string length $data] % 2} {
        append data "\x00"
    }
    return [binary format Scc [expr {4 + [string length $data]}] $type $kind]$data
}

proc gds::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 72057594037927936.0))}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

proc gds::units {value} {
    return [expr {int(round($value * 1000.0))}]
}

proc gds::xy {points} {
    set values {}
    foreach point $points {
        lappend values [units $point]
    }
    return [record 16 3 [binary format I* $values]]
}

proc gds::layer {name} {
    variable layers
    if {[dict exists $layers $name]} {
        set name [dict get $layers $name]
    }
    lassign [split $name /] number kind
    return [record 13 2 [binary format S $number]][record 14 2 [binary format S $kind]]
}

proc gds::add {bytes} {
    variable bodies
    variable current
    append bodies($current) $bytes
}

proc gds::placement {angle mirror} {
    set bytes ""
    if {$angle != 0 || $mirror} {
        append bytes [record 26 1 [binary format S [expr {$mirror ? 0x8000 : 0}]]]
        if {$angle != 0} {
            append bytes [record 28 5 [real8 $angle]]
        }
    }
    return $bytes
}

# drawing

proc cell {name} {
    lappend gds::names $name
    set gds::bodies($name) ""
    set gds::current $name
}

proc polygon {layer points} {
    lappend points [lindex $points 0] [lindex $points 1]
    gds::add [gds::record 8 0][gds::layer $layer][gds::xy $points][gds::record 17 0]
}

proc box {layer x1 y1 x2 y2} {
    polygon $layer [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
}

proc path {layer width points {type 0}} {
    gds::add [gds::record 9 0][gds::layer $layer][gds::record 33 2 [binary format S $type]]
    gds::add [gds::record 15 3 [binary format I [gds::units $width]]][gds::xy $points][gds::record 17 0]
}

proc place {name x y {angle 0} {mirror 0} {magnification 1}} {
    gds::add [gds::record 10 0][gds::record 18 6 $name][gds::placement $angle $mirror]
    if {$magnification != 1} {
        gds::add [gds::record 27 5 [gds::real8 $magnification]]
    }
    gds::add [gds::xy [list $x $y]][gds::record 17 0]
}

proc aref {name x y columns rows column_pitch row_pitch} {
    gds::add [gds::record 11 0][gds::record 18 6 $name]
    gds::add [gds::record 19 2 [binary format SS $columns $rows]]
    gds::add [gds::xy [list $x $y [expr {$x + $columns * $column_pitch}] $y $x [expr {$y + $rows * $row_pitch}]]]
    gds::add [gds::record 17 0]
}

# p+ Activ with one contact in its middle
proc tie {x1 y1 x2 y2} {
    box activ $x1 $y1 $x2 $y2
    box psd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box cont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc write {file} {
    set library [gds::record 0 2 [binary format S 600]]
    append library [gds::record 1 2 [binary format S12 [lrepeat 12 0]]]
    append library [gds::record 2 6 rules][gds::record 3 5 [gds::real8 0.001][gds::real8 1e-9]]
    foreach name $gds::names {
        append library [gds::record 5 2 [binary format S12 [lrepeat 12 0]]][gds::record 6 6 $name]
        append library $gds::bodies($name)[gds::record 7 0]
    }
    append library [gds::record 4 0]
    set channel [open $file wb]
    puts -nonewline $channel $library
    close $channel
}
