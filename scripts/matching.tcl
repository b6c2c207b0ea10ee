#!/usr/bin/env tclsh
# usage: tclsh scripts/matching.tcl GDS CELL [GDS CELL ...]  (matched groups of each drawn block: a line for each group, then centroid_pitch_max, orientation_differences and groups_without_dummies over all blocks)
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval matching {
    variable scratch ""
    # unit names GROUP__MEMBER_INDEX, member dummy for dummies
    variable name_pattern {^([a-z0-9]+(?:_[a-z0-9]+)*)__([a-z0-9]+)_(0|[1-9][0-9]*)$}
    # Magic transform (a b d e) of each GDS orientation: mirror about the x
    # axis first (MX), then rotation counterclockwise; the order breaks ties
    variable orientations {
        R0 {1 0 0 1} R90 {0 -1 1 0} R180 {-1 0 0 -1} R270 {0 1 -1 0}
        MXR0 {1 0 0 -1} MXR90 {0 1 1 0} MXR180 {-1 0 0 1} MXR270 {0 -1 -1 0}
    }
}

# every error path leaves through here, so no figure follows a failure
proc matching::fail {message} {
    variable scratch
    if {$scratch ne ""} {
        file delete -force $scratch
    }
    puts stderr $message
    exit 1
}

proc matching::make_scratch {} {
    global env
    variable scratch
    set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        set folder [file join $temporary matching-[pid]-$attempt]
        if {![file exists $folder]} {
            file mkdir $folder
            set scratch $folder
            return
        }
    }
    fail "matching.tcl: no free scratch folder under $temporary"
}

proc matching::check_gds {path} {
    set problem [measure::gds_problem $path]
    if {$problem ne ""} {
        fail $problem
    }
}

proc matching::magic_command {} {
    global env
    if {[auto_execok magic] eq ""} {
        fail "matching.tcl: magic not found on PATH"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "matching.tcl: PDK_ROOT not set"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rcfile]} {
        fail "matching.tcl: no Magic startup file $rcfile"
    }
    return [list magic -dnull -noconsole -rcfile $rcfile]
}

# Magic reads the GDS and writes a result file: the scale in um per internal
# unit, every instance name of the top cell, the bounding box in internal
# units of each one that may be a unit, and "done". The top cell saved as .mag
# holds each instance's transform.
proc matching::read_block {magic path cell folder} {
    set results [file join $folder results.txt]
    set saved [file join $folder $cell]
    set script [file join $folder read.tcl]
    set channel [open $script w]
    puts $channel [list set results_file $results]
    puts $channel [list set gds_file $path]
    puts $channel [list set top_cell $cell]
    puts $channel [list set saved_file $saved]
    puts $channel {
set results [open $results_file w]
set before [cellname list allcells]
gds flatten false
gds flatglob none
gds readonly true
gds read $gds_file
if {[lsearch -exact [cellname list allcells] $top_cell] < 0
        || [lsearch -exact $before $top_cell] >= 0} {
    puts $results absent
    close $results
    quit -noprompt
}
load $top_cell -silent
units internal
puts $results [list scale [cif scale out]]
foreach instance [cellname list childinst $top_cell] {
    puts $results [list instance $instance]
    if {[regexp {^[A-Za-z0-9_]+$} $instance] && [string first __ $instance] >= 0} {
        select clear
        select cell $instance
        puts $results [list box $instance {*}[select bbox]]
    }
}
select clear
save $saved_file
puts $results done
close $results
quit -noprompt
}
    close $channel

    set log [file join $folder magic.log]
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$magic $script < /dev/null > $log 2>@1} message]
    cd $here
    set log_text ""
    if {[file readable $log]} {
        set channel [open $log]
        set log_text [read $channel]
        close $channel
    }
    if {$status} {
        fail "$path: magic failed: [lindex [split [string trim $message] \n] 0]"
    }
    foreach line [split $log_text \n] {
        if {[regexp {^Error while reading} $line]} {
            fail "$path: magic cannot read it as GDS: [string trim $line]"
        }
    }
    if {![file readable $results]} {
        fail "$path: magic wrote no results: [last_line $log_text]"
    }
    set channel [open $results]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] eq "absent"} {
        fail "$path: no cell $cell in the file"
    }
    if {[lindex $lines end] ne "done"} {
        fail "$path: magic stopped before the end: [last_line $log_text]"
    }

    set scale ""
    set names {}
    set boxes {}
    foreach line [lrange $lines 0 end-1] {
        switch -- [lindex $line 0] {
            scale {
                set scale [lindex $line 1]
            }
            instance {
                lappend names [lindex $line 1]
            }
            box {
                dict set boxes [lindex $line 1] [lrange $line 2 5]
            }
        }
    }
    if {![string is double -strict $scale] || $scale <= 0} {
        fail "$path: magic gave no scale for $cell"
    }
    return [list $scale $names $boxes [read_transforms $path $saved.mag]]
}

proc matching::last_line {text} {
    set lines [split [string trim $text] \n]
    return [string trim [lindex $lines end]]
}

# "use CELL ID", an optional "array" line, an optional "timestamp" line, then
# "transform a b c d e f"; a locked use has a character before its ID
proc matching::read_transforms {path file} {
    if {![file readable $file]} {
        fail "$path: magic saved no copy of the top cell"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set transforms {}
    set arrays {}
    set instance ""
    foreach line $lines {
        if {[regexp {^use\s+\S+\s+(\S+)} $line -> instance]} {
            regsub {^[^A-Za-z0-9_]} $instance "" instance
        } elseif {$instance ne "" && [regexp {^array\s} $line]} {
            lappend arrays $instance
        } elseif {$instance ne "" && [regexp {^transform\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+(-?\d+)\s+(-?\d+)\s+-?\d+} \
                $line -> a b d e]} {
            dict set transforms $instance [list $a $b $d $e]
            set instance ""
        }
    }
    return [list $transforms $arrays]
}

proc matching::orientation {transform} {
    variable orientations
    foreach {name matrix} $orientations {
        if {$matrix eq $transform} {
            return $name
        }
    }
    return ""
}

# the units of each group of one block: dict group -> list of {member centre_x centre_y orientation}
proc matching::groups {path cell scale names boxes transforms arrays} {
    variable name_pattern
    set groups {}
    foreach name $names {
        if {[string first __ $name] < 0} {
            continue
        }
        if {![regexp $name_pattern $name -> group member index]} {
            fail "$cell: instance $name is not GROUP__MEMBER_INDEX"
        }
        if {[lsearch -exact $arrays $name] >= 0} {
            fail "$cell: instance $name is an array, a unit must be a single instance"
        }
        if {![dict exists $boxes $name] || ![dict exists $transforms $name]} {
            fail "$path: magic gave no box or transform for $name in $cell"
        }
        lassign [dict get $boxes $name] left bottom right top
        set orientation [orientation [dict get $transforms $name]]
        if {$orientation eq ""} {
            fail "$cell: instance $name has transform [dict get $transforms $name], not a Manhattan orientation"
        }
        dict lappend groups $group [list $member $name \
                [expr {($left + $right) / 2.0 * $scale}] [expr {($bottom + $top) / 2.0 * $scale}] $orientation]
    }
    if {[dict size $groups] == 0} {
        fail "$cell: no matched groups, no instance named GROUP__MEMBER_INDEX"
    }
    return $groups
}

# one group: {members centroid_distance pitch orientation_differences reference dummies}
proc matching::judge {cell group units} {
    variable orientations
    set centres {}
    set dummies 0
    foreach unit $units {
        lassign $unit member name x y
        if {$member eq "dummy"} {
            incr dummies
        } else {
            dict lappend centres $member [list $x $y]
        }
    }
    set members [lsort [dict keys $centres]]
    if {[llength $members] < 2} {
        fail "$cell: group $group has [llength $members] member besides dummies, at least 2 needed"
    }

    # the closest two units of the group set the pitch
    set pitch ""
    set count [llength $units]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $units $first] member_first name_first x_first y_first
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $units $second] member_second name_second x_second y_second
            set distance [expr {hypot($x_second - $x_first, $y_second - $y_first)}]
            if {$distance == 0} {
                fail "$cell: units $name_first and $name_second of group $group share a centre"
            }
            if {$pitch eq "" || $distance < $pitch} {
                set pitch $distance
            }
        }
    }

    set centroids {}
    foreach member $members {
        set sum_x 0.0
        set sum_y 0.0
        foreach centre [dict get $centres $member] {
            lassign $centre x y
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
        }
        set number [llength [dict get $centres $member]]
        lappend centroids [list [expr {$sum_x / $number}] [expr {$sum_y / $number}]]
    }
    set spread 0.0
    foreach first $centroids {
        foreach second $centroids {
            set distance [expr {hypot([lindex $second 0] - [lindex $first 0], [lindex $second 1] - [lindex $first 1])}]
            if {$distance > $spread} {
                set spread $distance
            }
        }
    }

    # the most common orientation, the earlier in the fixed order on a tie
    set reference ""
    set most 0
    foreach {orientation matrix} $orientations {
        set found 0
        foreach unit $units {
            if {[lindex $unit 4] eq $orientation} {
                incr found
            }
        }
        if {$found > $most} {
            set most $found
            set reference $orientation
        }
    }

    set member_counts {}
    foreach member $members {
        lappend member_counts "$member [llength [dict get $centres $member]]"
    }
    return [list [join $member_counts ", "] $spread $pitch [expr {$count - $most}] $reference $dummies]
}

proc matching::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] % 2 != 0} {
        fail "usage: matching.tcl GDS CELL \[GDS CELL ...\]"
    }
    set cells {}
    foreach {path cell} $arguments {
        if {$cell eq ""} {
            fail "matching.tcl: empty cell name for $path"
        }
        if {[lsearch -exact $cells $cell] >= 0} {
            fail "matching.tcl: block $cell given twice"
        }
        lappend cells $cell
        check_gds $path
    }
    set magic [magic_command]
    make_scratch
    variable scratch

    set lines {}
    set worst 0.0
    set differences 0
    set without_dummies 0
    set number 0
    foreach {path cell} $arguments {
        set folder [file join $scratch block$number]
        incr number
        file mkdir $folder
        lassign [read_block $magic [file normalize $path] $cell $folder] scale names boxes read
        lassign $read transforms arrays
        set groups [groups $path $cell $scale $names $boxes $transforms $arrays]
        foreach group [lsort [dict keys $groups]] {
            lassign [judge $cell $group [dict get $groups $group]] members spread pitch differing reference dummies
            lappend lines [format "%s %s: members %s; centroid distance %.6g um; pitch %.6g um; orientation differences %d from %s; dummies %d" \
                    $cell $group $members $spread $pitch $differing $reference $dummies]
            set ratio [expr {$spread / $pitch}]
            if {$ratio > $worst} {
                set worst $ratio
            }
            incr differences $differing
            if {$dummies == 0} {
                incr without_dummies
            }
        }
    }
    file delete -force $scratch
    set scratch ""

    foreach line $lines {
        puts $line
    }
    puts [measure::figure centroid_pitch_max $worst]
    puts [measure::figure orientation_differences $differences]
    puts [measure::figure groups_without_dummies $without_dummies]
}

if {[catch {matching::main $argv} message]} {
    matching::fail [lindex [split $message \n] 0]
}
exit 0
