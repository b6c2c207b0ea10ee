#!/usr/bin/env tclsh
# usage: tclsh scripts/rules.tcl GDS CELL [GDS CELL ...]  (the kit's LU.b and wide-metal spacing rules on each drawn block: a line for each violation, then a count for each rule, lub_violations and wide_spacing_violations over all blocks)
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# The GDS is read and flattened here, without Magic, so that the rules see
# exactly the kit's layers. A placement must have a magnification of 1 and
# an angle in steps of 90 degrees, a PATH must be Manhattan with square ends
# and an even width, and metal must be Manhattan, or the block is refused.
# Slanted edges on the LU.b layers become 5 nm steps, drawn so that an N+
# area can only grow and a tie only shrink. A notch within one metal shape
# counts as a space. TM2.bR is applied inside IND regions too, and TopMetal1
# is not measured.
namespace eval rules {
    # layer/datatype in the kit's layer map
    variable layers {
        activ 1/0 psd 14/0 nsd_block 7/21 nwell 31/0 pwell_block 46/21 cont 6/0
        metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 topmetal2 134/0
    }
    variable metals {metal1 metal2 metal3 metal4 metal5 topmetal2}

    # N+ is Activ outside pSD and nSD:block, a substrate tie is Activ in pSD,
    # and both lie outside NWell and PWell:block, as in the kit's deck. A tie
    # must also hold a Cont. nBuLay and DigiSub are not read. The collector
    # contact of npn13G2 is N+ by this rule and counts, while its base is on
    # Activ:mask (1/20), which is not read. Every point of an N+ area is
    # measured at its Euclidean distance from the nearest tie. A layer that
    # a block lacks is empty, so a block with N+ but no tie counts each of
    # its N+ areas, while a block with no shape on any of these layers is
    # refused.
    variable lub_rule LU.b
    variable lub_distance 20.0
    variable slant_step 0.005

    # rule, layer, a line wider than (um), over a parallel run above (um), the least space (um)
    variable spacing_rules {
        M1.e metal1 0.3 1.0 0.22
        M1.f metal1 10.0 10.0 0.6
        M2.e metal2 0.39 1.0 0.24
        M2.f metal2 10.0 10.0 0.6
        M3.e metal3 0.39 1.0 0.24
        M3.f metal3 10.0 10.0 0.6
        M4.e metal4 0.39 1.0 0.24
        M4.f metal4 10.0 10.0 0.6
        M5.e metal5 0.39 1.0 0.24
        M5.f metal5 10.0 10.0 0.6
        TM2.bR topmetal2 5.0 50.0 5.0
    }

    # GDS record types
    variable record_names {
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR
        8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH
        16 XY 17 ENDEL 18 SNAME 19 COLROW 20 TEXTNODE 21 NODE 22 TEXTTYPE
        23 PRESENTATION 24 SPACING 25 STRING 26 STRANS 27 MAG 28 ANGLE 29 UINTEGER
        30 USTRING 31 REFLIBS 32 FONTS 33 PATHTYPE 34 GENERATIONS 35 ATTRTABLE
        36 STYPTABLE 37 STRTYPE 38 ELFLAGS 39 ELKEY 40 LINKTYPE 41 LINKKEYS
        42 NODETYPE 43 PROPATTR 44 PROPVALUE 45 BOX 46 BOXTYPE 47 PLEX 48 BGNEXTN
        49 ENDEXTN 50 TAPENUM 51 TAPECODE 52 STRCLASS 53 RESERVED 54 FORMAT
        55 MASK 56 ENDMASKS 57 LIBDIRSIZE 58 SRFNAME 59 LIBSECUR
    }
    # data type of each record that is read: 1 bits, 2 int16, 3 int32, 5 real8, 6 text
    variable record_kinds {
        3 5 6 6 13 2 14 2 15 3 16 3 18 6 19 2 26 1 27 5 28 5 33 2 46 2 48 3 49 3
    }
}

proc rules::fail {message} {
    puts stderr $message
    exit 1
}

# GDS reading

proc rules::read_gds {path} {
    variable layers
    variable record_names
    variable record_kinds
    variable slant_step
    variable step_units
    set problem [measure::gds_problem $path]
    if {$problem ne ""} {
        fail $problem
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set wanted {}
    dict for {name key} $layers {
        dict set wanted $key $name
    }

    set scale ""
    set names {}
    set cell ""
    set named 0
    set element ""
    set ended 0
    set offset 0
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            fail "$path: truncated inside a record header at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type kind
        if {$length < 4 || $length % 2} {
            fail "$path: garbled, a record of $length bytes at byte $offset"
        }
        if {$offset + $length > $size} {
            fail "$path: truncated, the record at byte $offset runs past the end"
        }
        if {![dict exists $record_names $type]} {
            fail "$path: garbled, unknown record type $type at byte $offset"
        }
        set name [dict get $record_names $type]
        if {[dict exists $record_kinds $type] && [dict get $record_kinds $type] != $kind} {
            fail "$path: garbled, $name record of data type $kind at byte $offset"
        }
        set body [expr {$offset + 4}]
        set count [expr {$length - 4}]
        set where "$name record at byte $offset"
        incr offset $length

        switch -- $name {
            HEADER {
                if {$body != 4} {
                    fail "$path: garbled, a second HEADER at byte [expr {$body - 4}]"
                }
            }
            UNITS {
                if {$count != 16} {
                    fail "$path: garbled, $where"
                }
                set meters [real8 $data [expr {$body + 8}]]
                if {!($meters > 0)} {
                    fail "$path: database unit of $meters m"
                }
                set scale [expr {$meters * 1e6}]
                set step_units [expr {max(1, int(round($slant_step / $scale)))}]
            }
            ENDLIB {
                if {$cell ne ""} {
                    fail "$path: garbled, ENDLIB inside cell $cell"
                }
                set ended 1
                break
            }
            BGNSTR {
                if {$cell ne "" || $named} {
                    fail "$path: garbled, $where inside a cell"
                }
                if {$scale eq ""} {
                    fail "$path: garbled, a cell before the UNITS record"
                }
                set named 1
            }
            STRNAME {
                if {!$named || $cell ne ""} {
                    fail "$path: garbled, $where outside BGNSTR"
                }
                set cell [text $data $body $count]
                if {$cell eq "" || $cell in $names} {
                    fail "$path: cell \"$cell\" defined twice or without a name"
                }
                lappend names $cell
                set references($cell) {}
            }
            ENDSTR {
                if {$cell eq "" || $element ne ""} {
                    fail "$path: garbled, $where"
                }
                set cell ""
                set named 0
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$cell eq "" || $element ne ""} {
                    fail "$path: garbled, $where"
                }
                set element $name
                set fields [dict create at [expr {$body - 4}] width 0 pathtype 0 begin 0 end 0 strans 0 mag 1.0 angle 0.0]
            }
            LAYER - DATATYPE - WIDTH - PATHTYPE - BGNEXTN - ENDEXTN - XY - SNAME - COLROW - STRANS - MAG - ANGLE
            - TEXTTYPE - NODETYPE - BOXTYPE - PRESENTATION - STRING - ELFLAGS - PLEX - PROPATTR - PROPVALUE {
                if {$element eq ""} {
                    if {$name in {PROPATTR PROPVALUE} && $cell ne ""} {
                        continue
                    }
                    fail "$path: garbled, $where outside an element"
                }
                switch -- $name {
                    LAYER - DATATYPE - PATHTYPE - BOXTYPE {
                        binary scan $data @${body}S value
                        dict set fields [string tolower $name] $value
                    }
                    WIDTH {
                        binary scan $data @${body}I value
                        dict set fields width [expr {abs($value)}]
                    }
                    BGNEXTN - ENDEXTN {
                        binary scan $data @${body}I value
                        dict set fields [expr {$name eq "BGNEXTN" ? "begin" : "end"}] $value
                    }
                    XY {
                        if {$count == 0 || $count % 8} {
                            fail "$path: garbled, $where of $count bytes"
                        }
                        binary scan $data @${body}I[expr {$count / 4}] points
                        dict set fields xy $points
                    }
                    SNAME {
                        dict set fields sname [text $data $body $count]
                    }
                    COLROW {
                        binary scan $data @${body}SS columns rows
                        dict set fields colrow [list $columns $rows]
                    }
                    STRANS {
                        binary scan $data @${body}Su value
                        dict set fields strans $value
                    }
                    MAG - ANGLE {
                        dict set fields [string tolower $name] [real8 $data $body]
                    }
                }
            }
            ENDEL {
                if {$element eq ""} {
                    fail "$path: garbled, $where outside an element"
                }
                set shape [element $path $element $fields $wanted]
                if {[llength $shape]} {
                    lassign $shape group item
                    if {$group eq "references"} {
                        lappend references($cell) $item
                    } else {
                        lassign $item layer outer inner is_slanted
                        lappend outer_of($cell,$layer) {*}$outer
                        lappend inner_of($cell,$layer) {*}$inner
                        if {$is_slanted && ![info exists slanted($cell,$layer)]} {
                            set slanted($cell,$layer) [dict get $fields at]
                        }
                    }
                }
                set element ""
            }
            default {
                if {$element ne ""} {
                    fail "$path: garbled, $where inside an element"
                }
            }
        }
    }
    if {!$ended} {
        fail "$path: truncated, no ENDLIB record"
    }
    if {$scale eq ""} {
        fail "$path: garbled, no UNITS record"
    }
    set cells {}
    foreach cell $names {
        set shapes {}
        set slants {}
        foreach name [dict keys $layers] {
            if {[info exists outer_of($cell,$name)]} {
                dict set shapes $name [list $outer_of($cell,$name) $inner_of($cell,$name)]
            }
            if {[info exists slanted($cell,$name)]} {
                dict set slants $name $slanted($cell,$name)
            }
        }
        dict set cells $cell [dict create shapes $shapes slanted $slants references $references($cell)]
    }
    return [list $scale $cells]
}

proc rules::text {data start count} {
    binary scan $data @${start}a$count value
    return [string trimright $value "\x00"]
}

# excess-64 hexadecimal floating point
proc rules::real8 {data start} {
    binary scan $data @${start}IuIu high low
    set sign [expr {$high >> 31 ? -1.0 : 1.0}]
    set exponent [expr {(($high >> 24) & 0x7f) - 64}]
    set mantissa [expr {(($high & 0xffffff) * 4294967296.0 + $low) / 72057594037927936.0}]
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

# {references ITEM} for a placement, {shapes {LAYER OUTER INNER SLANTED}}
# for a shape on a layer that is read, {} for anything else
proc rules::element {path type fields wanted} {
    set at [dict get $fields at]
    switch -- $type {
        SREF - AREF {
            foreach key {sname xy} {
                if {![dict exists $fields $key]} {
                    fail "$path: garbled, $type at byte $at without [string toupper $key]"
                }
            }
            set points [expr {[llength [dict get $fields xy]] / 2}]
            if {$type eq "SREF" && $points != 1 || $type eq "AREF" && $points != 3} {
                fail "$path: garbled, $type at byte $at with $points points"
            }
            if {$type eq "AREF" && ![dict exists $fields colrow]} {
                fail "$path: garbled, AREF at byte $at without COLROW"
            }
            if {![dict exists $fields colrow]} {
                dict set fields colrow {1 1}
            }
            return [list references [dict filter $fields key sname xy colrow strans mag angle at]]
        }
        BOUNDARY - BOX - PATH {
            foreach key {layer xy} {
                if {![dict exists $fields $key]} {
                    fail "$path: garbled, $type at byte $at without [string toupper $key]"
                }
            }
            set kind [expr {[dict exists $fields datatype] ? [dict get $fields datatype] :
                    [dict exists $fields boxtype] ? [dict get $fields boxtype] : 0}]
            set key [dict get $fields layer]/$kind
            if {![dict exists $wanted $key]} {
                return {}
            }
            set layer [dict get $wanted $key]
            set xy [dict get $fields xy]
            if {$type eq "PATH"} {
                return [list shapes [list $layer {*}[path_rects $path $at $fields] 0]]
            }
            if {[llength $xy] < 8} {
                fail "$path: garbled, $type at byte $at with [expr {[llength $xy] / 2}] points"
            }
            return [list shapes [list $layer {*}[polygon_rects $xy]]]
        }
    }
    return {}
}

# a Manhattan path as one rectangle for each segment; an inner joint is
# extended by half the width, so that the outer corner is filled
proc rules::path_rects {path at fields} {
    set width [dict get $fields width]
    set xy [dict get $fields xy]
    set type [dict get $fields pathtype]
    if {$width == 0} {
        return {{} {}}
    }
    if {$type ni {0 2 4}} {
        fail "$path: PATH at byte $at has round or unknown ends (type $type), not measured"
    }
    if {$width % 2} {
        fail "$path: PATH at byte $at has an odd width of $width units, not measured"
    }
    set half [expr {$width / 2}]
    switch -- $type {
        0 {
            lassign {0 0} begin end
        }
        2 {
            lassign [list $half $half] begin end
        }
        4 {
            set begin [dict get $fields begin]
            set end [dict get $fields end]
        }
    }
    set last [expr {[llength $xy] / 2 - 2}]
    set rects {}
    for {set segment 0} {$segment <= $last} {incr segment} {
        lassign [lrange $xy [expr {2 * $segment}] [expr {2 * $segment + 3}]] x1 y1 x2 y2
        set before [expr {$segment == 0 ? $begin : $half}]
        set after [expr {$segment == $last ? $end : $half}]
        if {$x1 == $x2 && $y1 == $y2} {
            continue
        } elseif {$y1 == $y2} {
            set direction [expr {$x2 > $x1 ? 1 : -1}]
            set from [expr {$x1 - $direction * $before}]
            set to [expr {$x2 + $direction * $after}]
            lappend rects [list [expr {min($from, $to)}] [expr {$y1 - $half}] [expr {max($from, $to)}] [expr {$y1 + $half}]]
        } elseif {$x1 == $x2} {
            set direction [expr {$y2 > $y1 ? 1 : -1}]
            set from [expr {$y1 - $direction * $before}]
            set to [expr {$y2 + $direction * $after}]
            lappend rects [list [expr {$x1 - $half}] [expr {min($from, $to)}] [expr {$x1 + $half}] [expr {max($from, $to)}]]
        } else {
            fail "$path: PATH at byte $at has a slanted segment, not measured"
        }
    }
    return [list $rects $rects]
}

# {OUTER INNER SLANTED}: rectangles of a polygon by the even-odd rule, over
# and under the polygon, which are the same for a Manhattan polygon
proc rules::polygon_rects {xy} {
    variable step_units
    if {[lindex $xy 0] != [lindex $xy end-1] || [lindex $xy 1] != [lindex $xy end]} {
        lappend xy [lindex $xy 0] [lindex $xy 1]
    }
    if {[llength $xy] == 10} {
        lassign $xy x0 y0 x1 y1 x2 y2 x3 y3
        if {($x0 == $x1 && $y1 == $y2 && $x2 == $x3 && $y3 == $y0)
                || ($y0 == $y1 && $x1 == $x2 && $y2 == $y3 && $x3 == $x0)} {
            set rect [list [expr {min($x0, $x2)}] [expr {min($y0, $y2)}] [expr {max($x0, $x2)}] [expr {max($y0, $y2)}]]
            if {[lindex $rect 0] == [lindex $rect 2] || [lindex $rect 1] == [lindex $rect 3]} {
                return {{} {} 0}
            }
            return [list [list $rect] [list $rect] 0]
        }
    }

    set edges {}
    set ys {}
    set slanted 0
    foreach {x1 y1} [lrange $xy 0 end-2] {x2 y2} [lrange $xy 2 end] {
        lappend ys $y1
        if {$y1 == $y2} {
            continue
        }
        if {$x1 != $x2} {
            set slanted 1
        }
        lappend edges [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $x1 $y1 $x2 $y2
    }
    set ys [lsort -integer -unique $ys]
    set outer {}
    set inner {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set pieces [list $low $high]
        set upright 1
        foreach {y_min y_max x1 y1 x2 y2} $edges {
            if {$y_min <= $low && $y_max >= $high && $x1 != $x2} {
                set upright 0
            }
        }
        if {!$upright && $high - $low > $step_units} {
            set pieces {}
            for {set y $low} {$y < $high} {incr y $step_units} {
                lappend pieces $y [expr {min($y + $step_units, $high)}]
            }
        }
        foreach {bottom top} $pieces {
            set crossings {}
            foreach {y_min y_max x1 y1 x2 y2} $edges {
                if {$y_min <= $bottom && $y_max >= $top} {
                    set at_bottom [expr {$x1 + ($x2 - $x1) * double($bottom - $y1) / ($y2 - $y1)}]
                    set at_top [expr {$x1 + ($x2 - $x1) * double($top - $y1) / ($y2 - $y1)}]
                    lappend crossings [list [expr {($at_bottom + $at_top) / 2}] $at_bottom $at_top]
                }
            }
            foreach {left right} [lsort -real -index 0 $crossings] {
                lassign $left - left_bottom left_top
                lassign $right - right_bottom right_top
                set x1 [expr {int(floor(min($left_bottom, $left_top)))}]
                set x2 [expr {int(ceil(max($right_bottom, $right_top)))}]
                if {$x2 > $x1} {
                    lappend outer [list $x1 $bottom $x2 $top]
                }
                set x1 [expr {int(ceil(max($left_bottom, $left_top)))}]
                set x2 [expr {int(floor(min($right_bottom, $right_top)))}]
                if {$x2 > $x1} {
                    lappend inner [list $x1 $bottom $x2 $top]
                }
            }
        }
    }
    return [list $outer $inner $slanted]
}

# flattening

# dict LAYER -> {OUTER INNER} of a cell and everything placed in it, in its own coordinates
proc rules::flatten {path cells cell {trail {}}} {
    variable flat
    variable metals
    if {[dict exists $flat $cell]} {
        return [dict get $flat $cell]
    }
    if {$cell in $trail} {
        fail "$path: cell $cell places itself through [join $trail { -> }]"
    }
    if {![dict exists $cells $cell]} {
        fail "$path: cell [lindex $trail end] places $cell, which is not in the file"
    }
    set definition [dict get $cells $cell]
    dict for {layer at} [dict get $definition slanted] {
        if {$layer in $metals} {
            fail "$path: cell $cell has a slanted shape on $layer (element at byte $at), not measured"
        }
    }

    dict for {layer pair} [dict get $definition shapes] {
        lassign $pair outer_of($layer) inner_of($layer)
    }

    foreach reference [dict get $definition references] {
        set child [dict get $reference sname]
        set content [flatten $path $cells $child [concat $trail [list $cell]]]
        if {[dict size $content] == 0} {
            continue
        }
        set at [dict get $reference at]
        set strans [dict get $reference strans]
        if {$strans & 0x0006} {
            fail "$path: placement of $child in $cell (byte $at) uses an absolute angle or magnification, not measured"
        }
        if {abs([dict get $reference mag] - 1.0) > 1e-12} {
            fail "$path: placement of $child in $cell (byte $at) has a magnification of [dict get $reference mag], not measured"
        }
        set quarters [expr {[dict get $reference angle] / 90.0}]
        if {abs($quarters - round($quarters)) > 1e-9} {
            fail "$path: placement of $child in $cell (byte $at) turns by [dict get $reference angle] degrees, not measured"
        }
        set quarters [expr {int(round($quarters)) % 4}]
        set cosine [lindex {1 0 -1 0} $quarters]
        set sine [lindex {0 1 0 -1} $quarters]
        set flip [expr {$strans & 0x8000 ? -1 : 1}]
        set matrix [list $cosine [expr {-$sine * $flip}] $sine [expr {$cosine * $flip}]]

        lassign [dict get $reference colrow] columns rows
        lassign [dict get $reference xy] x0 y0 x1 y1 x2 y2
        if {$columns < 1 || $rows < 1} {
            fail "$path: array of $child in $cell (byte $at) has $columns columns and $rows rows"
        }
        set offsets {}
        if {$x1 eq ""} {
            lappend offsets $x0 $y0
        } else {
            foreach {dx dy number} [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $columns \
                    [expr {$x2 - $x0}] [expr {$y2 - $y0}] $rows] {
                if {$dx % $number || $dy % $number} {
                    fail "$path: array of $child in $cell (byte $at) has a pitch off the database grid"
                }
            }
            set column_x [expr {($x1 - $x0) / $columns}]
            set column_y [expr {($y1 - $y0) / $columns}]
            set row_x [expr {($x2 - $x0) / $rows}]
            set row_y [expr {($y2 - $y0) / $rows}]
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    lappend offsets [expr {$x0 + $column * $column_x + $row * $row_x}] \
                            [expr {$y0 + $column * $column_y + $row * $row_y}]
                }
            }
        }
        dict for {layer pair} $content {
            lassign $pair outer inner
            foreach {dx dy} $offsets {
                lappend outer_of($layer) {*}[transform $outer $matrix $dx $dy]
                lappend inner_of($layer) {*}[transform $inner $matrix $dx $dy]
            }
        }
    }

    set result {}
    foreach layer [lsort [array names outer_of]] {
        dict set result $layer [list $outer_of($layer) $inner_of($layer)]
    }
    dict set flat $cell $result
    return $result
}

proc rules::transform {rects matrix dx dy} {
    lassign $matrix a b c d
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $dx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $dy}]
        set u2 [expr {$a * $x2 + $b * $y2 + $dx}]
        set v2 [expr {$c * $x2 + $d * $y2 + $dy}]
        lappend result [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    return $result
}

# regions: lists of rectangles {x1 y1 x2 y2} in database units

# {y1 y2 SPANS} for each horizontal slab, SPANS holding the merged x
# intervals of each list of rectangles
proc rules::sweep {lists} {
    set tagged {}
    set ys {}
    set tag 0
    foreach rects $lists {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x2 > $x1 && $y2 > $y1} {
                lappend tagged [list $x1 $y1 $x2 $y2 $tag]
                lappend ys $y1 $y2
            }
        }
        incr tag
    }
    set tags [llength $lists]
    set ys [lsort -integer -unique $ys]
    set tagged [lsort -integer -index 1 $tagged]
    set total [llength $tagged]
    set next 0
    set active {}
    set slabs {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        while {$next < $total && [lindex $tagged $next 1] <= $low} {
            lappend active [lindex $tagged $next]
            incr next
        }
        set kept {}
        foreach rect $active {
            if {[lindex $rect 3] > $low} {
                lappend kept $rect
            }
        }
        set active $kept
        if {[llength $active] == 0} {
            continue
        }
        array unset start
        array unset end
        array unset part
        foreach rect [lsort -integer -index 0 $active] {
            lassign $rect x1 - x2 - tag
            if {[info exists end($tag)] && $x1 <= $end($tag)} {
                if {$x2 > $end($tag)} {
                    set end($tag) $x2
                }
            } else {
                if {[info exists end($tag)]} {
                    lappend part($tag) $start($tag) $end($tag)
                }
                set start($tag) $x1
                set end($tag) $x2
            }
        }
        set spans {}
        for {set tag 0} {$tag < $tags} {incr tag} {
            if {[info exists end($tag)]} {
                lappend part($tag) $start($tag) $end($tag)
                lappend spans $part($tag)
            } else {
                lappend spans {}
            }
        }
        lappend slabs [list $low $high $spans]
    }
    return $slabs
}

# disjoint rectangles of slabs {y1 y2 INTERVALS}, one for each run of equal
# intervals in adjacent slabs
proc rules::rects {slabs} {
    set rects {}
    set open {}
    set last ""
    foreach slab $slabs {
        lassign $slab low high spans
        if {$last ne "" && $last != $low} {
            dict for {key bottom} $open {
                lappend rects [list [lindex $key 0] $bottom [lindex $key 1] $last]
            }
            set open {}
        }
        set continued {}
        foreach {x1 x2} $spans {
            set key [list $x1 $x2]
            dict set continued $key [expr {[dict exists $open $key] ? [dict get $open $key] : $low}]
        }
        dict for {key bottom} $open {
            if {![dict exists $continued $key]} {
                lappend rects [list [lindex $key 0] $bottom [lindex $key 1] $low]
            }
        }
        set open $continued
        set last $high
    }
    dict for {key bottom} $open {
        lappend rects [list [lindex $key 0] $bottom [lindex $key 1] $last]
    }
    return $rects
}

proc rules::merge {rects} {
    set slabs {}
    foreach slab [sweep [list $rects]] {
        lassign $slab low high spans
        lappend slabs [list $low $high [lindex $spans 0]]
    }
    return [rects $slabs]
}

# and, or, not (the first without the second)
proc rules::boolean {operation first second} {
    set slabs {}
    foreach slab [sweep [list $first $second]] {
        lassign $slab low high spans
        set result [spans_$operation {*}$spans]
        if {[llength $result]} {
            lappend slabs [list $low $high $result]
        }
    }
    return [rects $slabs]
}

proc rules::spans_and {first second} {
    set result {}
    set i 0
    set j 0
    set first_count [llength $first]
    set second_count [llength $second]
    while {$i < $first_count && $j < $second_count} {
        lassign [lrange $first $i $i+1] a1 a2
        lassign [lrange $second $j $j+1] b1 b2
        set low [expr {max($a1, $b1)}]
        set high [expr {min($a2, $b2)}]
        if {$low < $high} {
            lappend result $low $high
        }
        if {$a2 < $b2} {
            incr i 2
        } else {
            incr j 2
        }
    }
    return $result
}

proc rules::spans_or {first second} {
    set pairs {}
    foreach {x1 x2} [concat $first $second] {
        lappend pairs [list $x1 $x2]
    }
    set result {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair x1 x2
        if {[llength $result] && $x1 <= [lindex $result end]} {
            if {$x2 > [lindex $result end]} {
                lset result end $x2
            }
        } else {
            lappend result $x1 $x2
        }
    }
    return $result
}

proc rules::spans_not {first second} {
    set result {}
    set j 0
    set second_count [llength $second]
    foreach {a1 a2} $first {
        while {$j < $second_count && [lindex $second $j+1] <= $a1} {
            incr j 2
        }
        set from $a1
        for {set k $j} {$k < $second_count && [lindex $second $k] < $a2} {incr k 2} {
            set b1 [lindex $second $k]
            set b2 [lindex $second $k+1]
            if {$b1 > $from} {
                lappend result $from $b1
            }
            if {$b2 > $from} {
                set from $b2
            }
        }
        if {$from < $a2} {
            lappend result $from $a2
        }
    }
    return $result
}

proc rules::grow {rects left bottom right top} {
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend result [list [expr {$x1 - $left}] [expr {$y1 - $bottom}] [expr {$x2 + $right}] [expr {$y2 + $top}]]
    }
    return $result
}

proc rules::bounds {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

proc rules::transpose {rects} {
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend result [list $y1 $x1 $y2 $x2]
    }
    return $result
}

# connected areas of the disjoint rectangles of rules::rects, which meet only
# across horizontal edges; rectangles that share a corner alone stay apart
proc rules::areas {rects} {
    set count [llength $rects]
    set by_bottom {}
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
        dict lappend by_bottom [lindex $rects $index 1] $index
    }
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rects $index] x1 - x2 y2
        if {![dict exists $by_bottom $y2]} {
            continue
        }
        foreach other [dict get $by_bottom $y2] {
            lassign [lindex $rects $other] u1 - u2
            if {min($x2, $u2) > max($x1, $u1)} {
                set root_a [find parent $index]
                set root_b [find parent $other]
                if {$root_a != $root_b} {
                    set parent($root_a) $root_b
                }
            }
        }
    }
    set groups {}
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [find parent $index] [lindex $rects $index]
    }
    return [dict values $groups]
}

proc rules::find {name index} {
    upvar 1 $name parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

proc rules::overlaps {rect others} {
    lassign $rect x1 y1 x2 y2
    foreach other $others {
        lassign $other u1 v1 u2 v2
        if {min($x2, $u2) > max($x1, $u1) && min($y2, $v2) > max($y1, $v1)} {
            return 1
        }
    }
    return 0
}

# LU.b

# substrate ties: areas of p+ Activ outside NWell and PWell:block that hold a Cont
proc rules::ties {layer} {
    set tap [boolean and [lindex [dict get $layer activ] 1] [lindex [dict get $layer psd] 1]]
    set wells [concat [lindex [dict get $layer nwell] 0] [lindex [dict get $layer pwell_block] 0]]
    set tap [boolean not $tap $wells]
    if {[llength $tap] == 0} {
        return {}
    }

    # contacts in buckets of 20000 units
    set size 20000
    set buckets {}
    foreach contact [lindex [dict get $layer cont] 1] {
        lassign $contact x1 y1 x2 y2
        for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size} {incr i} {
            for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size} {incr j} {
                dict lappend buckets "$i $j" $contact
            }
        }
    }
    set ties {}
    foreach area [areas $tap] {
        set contacted 0
        foreach rect $area {
            lassign $rect x1 y1 x2 y2
            for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size && !$contacted} {incr i} {
                for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size && !$contacted} {incr j} {
                    if {[dict exists $buckets "$i $j"] && [overlaps $rect [dict get $buckets "$i $j"]]} {
                        set contacted 1
                    }
                }
            }
            if {$contacted} {
                break
            }
        }
        if {$contacted} {
            lappend ties {*}$area
        }
    }
    return $ties
}

proc rules::nplus {layer} {
    set blocks {}
    foreach name {psd nsd_block nwell pwell_block} {
        lappend blocks {*}[lindex [dict get $layer $name] 1]
    }
    return [boolean not [lindex [dict get $layer activ] 0] $blocks]
}

# squared distance from a point to the nearest of rectangles given flat
proc rules::nearest {x y flat} {
    set best Inf
    foreach {x1 y1 x2 y2} $flat {
        set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
        set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
        set d [expr {$dx * $dx + $dy * $dy}]
        if {$d < $best} {
            set best $d
        }
    }
    return $best
}

# the point of a rectangle farthest from the ties, {distance x y}, by
# branch and bound: a box whose centre lies d from the ties holds no point
# beyond d plus its half diagonal. Boxes that can neither pass the limit nor
# beat the best point by half a unit are dropped.
proc rules::farthest {rect ties limit} {
    lassign $rect x1 y1 x2 y2
    set corners [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]

    # ties that can be nearest: none farther than the bound from any corner
    set bound Inf
    foreach tie $ties {
        set far 0
        foreach {x y} $corners {
            set far [expr {max($far, [nearest $x $y $tie])}]
        }
        set bound [expr {min($bound, $far)}]
    }
    set flat {}
    foreach tie $ties {
        lassign $tie u1 v1 u2 v2
        set dx [expr {max(0, $u1 - $x2, $x1 - $u2)}]
        set dy [expr {max(0, $v1 - $y2, $y1 - $v2)}]
        if {$dx * $dx + $dy * $dy <= $bound} {
            lappend flat {*}$tie
        }
    }

    set best -1.0
    foreach {x y} $corners {
        set d [expr {sqrt([nearest $x $y $flat])}]
        if {$d > $best} {
            lassign [list $d $x $y] best best_x best_y
        }
    }
    set boxes [list $rect]
    while {[llength $boxes]} {
        lassign [lindex $boxes end] u1 v1 u2 v2
        set boxes [lrange $boxes 0 end-1]
        set x [expr {($u1 + $u2) / 2.0}]
        set y [expr {($v1 + $v2) / 2.0}]
        set d [expr {sqrt([nearest $x $y $flat])}]
        if {$d > $best} {
            lassign [list $d $x $y] best best_x best_y
        }
        set half [expr {hypot($u2 - $u1, $v2 - $v1) / 2.0}]
        if {$d + $half <= max($best, $limit) + 0.5 || $half < 0.5} {
            continue
        }
        if {$u2 - $u1 >= $v2 - $v1} {
            lappend boxes [list $u1 $v1 $x $v2] [list $x $v1 $u2 $v2]
        } else {
            lappend boxes [list $u1 $v1 $u2 $y] [list $u1 $y $u2 $v2]
        }
    }
    return [list $best $best_x $best_y]
}

# violations {x y distance} of every N+ area, distance "" where the block has no tie
proc rules::lub {layer scale} {
    variable lub_distance
    set nplus [nplus $layer]
    if {[llength $nplus] == 0} {
        return {}
    }
    set ties [ties $layer]
    set limit [expr {$lub_distance / $scale}]
    set violations {}
    foreach area [areas $nplus] {
        if {[llength $ties] == 0} {
            set lowest [lindex [lsort -integer -index 1 [lsort -integer -index 0 $area]] 0]
            lappend violations [list [lindex $lowest 0] [lindex $lowest 1] ""]
            continue
        }
        set worst {-1 0 0}
        foreach rect $area {
            set found [farthest $rect $ties $limit]
            if {[lindex $found 0] > [lindex $worst 0]} {
                set worst $found
            }
        }
        lassign $worst distance x y
        if {$distance > $limit + 1e-6} {
            lappend violations [list $x $y $distance]
        }
    }
    return $violations
}

# wide-metal spacing

# violations {x y space run}: gaps narrower than the space between the
# metal and its part wider than the width, over a parallel run above the run
proc rules::spacing {metal scale width run space} {
    if {[llength $metal] == 0} {
        return {}
    }
    # every square of side width plus one unit that fits in the metal, so
    # that exactly the lines wider than the width remain
    set side [expr {int(floor($width / $scale + 1e-9))}]
    lassign [bounds $metal] x1 y1 x2 y2
    set frame [list [list [expr {$x1 - $side - 2}] [expr {$y1 - $side - 2}] [expr {$x2 + $side + 2}] [expr {$y2 + $side + 2}]]]
    set outside [grow [boolean not $frame $metal] $side $side 0 0]
    set corners [boolean not $frame $outside]
    set wide [boolean and [grow $corners 0 0 $side $side] $metal]
    if {[llength $wide] == 0} {
        return {}
    }
    set space_units [expr {$space / $scale - 1e-6}]
    set run_units [expr {$run / $scale + 1e-6}]
    set violations {}
    foreach {x y gap length} [gaps $metal $wide $space_units $run_units] {
        lappend violations [list $x $y $gap $length]
    }
    foreach {y x gap length} [gaps [transpose $metal] [transpose $wide] $space_units $run_units] {
        lappend violations [list $x $y $gap $length]
    }
    return $violations
}

# gaps along x narrower than SPACE beside a wide part, run up along y; a
# run ends where either edge moves
proc rules::gaps {metal wide space run} {
    set found {}
    set open {}
    set last ""
    foreach slab [concat [sweep [list $metal $wide]] {{"" "" {{} {}}}}] {
        lassign $slab low high spans
        lassign $spans lines parts
        set here {}
        if {$low ne ""} {
            set edges {}
            foreach {x1 x2} $parts {
                dict set edges $x1 1
                dict set edges $x2 1
            }
            foreach {- b} [lrange $lines 0 end-2] {a -} [lrange $lines 2 end] {
                if {$a - $b < $space && ([dict exists $edges $b] || [dict exists $edges $a])} {
                    dict set here [list $b $a] [expr {[dict exists $open [list $b $a]] && $last == $low ?
                            [dict get $open [list $b $a]] : $low}]
                }
            }
        }
        dict for {key bottom} $open {
            if {![dict exists $here $key] || [dict get $here $key] != $bottom} {
                set length [expr {$last - $bottom}]
                if {$length > $run} {
                    lassign $key b a
                    lappend found [expr {($a + $b) / 2.0}] [expr {($bottom + $last) / 2.0}] [expr {$a - $b}] $length
                }
            }
        }
        set open $here
        set last $high
    }
    return $found
}

# blocks

proc rules::block {path cell} {
    variable flat
    variable layers
    variable lub_rule
    variable spacing_rules

    lassign [read_gds $path] scale cells
    if {![dict exists $cells $cell]} {
        fail "$path: no cell $cell in the file"
    }
    set flat {}
    set content [flatten $path $cells $cell]
    set layer {}
    set empty 1
    dict for {name key} $layers {
        if {[dict exists $content $name]} {
            lassign [dict get $content $name] outer inner
            if {[llength $outer]} {
                set empty 0
            }
            dict set layer $name [list [merge $outer] [merge $inner]]
        } else {
            dict set layer $name {{} {}}
        }
    }
    if {$empty} {
        fail "$path: cell $cell holds no shape on any layer that the rules read"
    }

    set lines {}
    set counts {}
    set lub [lub $layer $scale]
    foreach violation [lsort -real -index 0 [lsort -real -index 1 $lub]] {
        lassign $violation x y distance
        if {$distance eq ""} {
            lappend lines [format "%s %s: N+ area at (%.4f, %.4f) um, no substrate tie in the block" \
                    $lub_rule $cell [expr {$x * $scale}] [expr {$y * $scale}]]
        } else {
            lappend lines [format "%s %s: N+ at (%.4f, %.4f) um lies %.3f um from the nearest substrate tie" \
                    $lub_rule $cell [expr {$x * $scale}] [expr {$y * $scale}] [expr {$distance * $scale}]]
        }
    }
    dict set counts $lub_rule [llength $lub]

    foreach {rule name width run space} $spacing_rules {
        set found [spacing [lindex [dict get $layer $name] 0] $scale $width $run $space]
        foreach violation [lsort -real -index 0 [lsort -real -index 1 $found]] {
            lassign $violation x y gap length
            lappend lines [format "%s %s: space %.3f um beside a line wider than %g um over a run of %.3f um at (%.4f, %.4f) um" \
                    $rule $cell [expr {$gap * $scale}] $width [expr {$length * $scale}] [expr {$x * $scale}] [expr {$y * $scale}]]
        }
        dict set counts $rule [llength $found]
    }
    return [list $lines $counts]
}

proc rules::main {arguments} {
    variable lub_rule
    variable spacing_rules
    if {[llength $arguments] < 2 || [llength $arguments] % 2 != 0} {
        fail "usage: rules.tcl GDS CELL \[GDS CELL ...\]"
    }
    set cells {}
    foreach {path cell} $arguments {
        if {$cell eq ""} {
            fail "rules.tcl: empty cell name for $path"
        }
        if {$cell in $cells} {
            fail "rules.tcl: block $cell given twice"
        }
        lappend cells $cell
    }

    set rules [list $lub_rule]
    foreach {rule - - - -} $spacing_rules {
        lappend rules $rule
    }
    set lines {}
    set totals {}
    foreach rule $rules {
        dict set totals $rule 0
    }
    foreach {path cell} $arguments {
        lassign [block $path $cell] found counts
        lappend lines {*}$found
        dict for {rule count} $counts {
            dict incr totals $rule $count
        }
    }

    foreach line $lines {
        puts $line
    }
    set wide 0
    foreach rule $rules {
        puts [measure::figure [string map {. _} [string tolower $rule]]_violations [dict get $totals $rule]]
        if {$rule ne $lub_rule} {
            incr wide [dict get $totals $rule]
        }
    }
    puts [measure::figure lub_violations [dict get $totals $lub_rule]]
    puts [measure::figure wide_spacing_violations $wide]
}

if {[catch {rules::main $argv} message]} {
    rules::fail [lindex [split $message \n] 0]
}
exit 0
