# Shared by the matching cases, sourced in Magic: a unit cell of two boxes,
# 2 um wide and 1 um high, with a corner box that a mirror moves, and the
# placing of named instances. A case loads its top cell, places, then writes.
snap internal
load unit -silent
box 0um 0um 2um 1um
paint metal1
box 0um 0um 0.5um 0.5um
paint metal2

# an instance of CELL with its lower left at X Y um; each of TURNS is sideways
# or upsidedown, which flip the instance inside its own bounding box and so
# keep its centre, or clockwise, which turns it by 90 degrees
proc place {name x y {turns {}} {cell unit}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    foreach turn $turns {
        $turn
    }
}

# a row at a pitch of 3 um from lower left X Y, a unit for each of MEMBERS, indexed by member
proc row {group x y members} {
    set index {}
    foreach member $members {
        if {![dict exists $index $member]} {
            dict set index $member 0
        }
        place ${group}__${member}_[dict get $index $member] $x $y
        dict incr index $member
        set x [expr {$x + 3}]
    }
}

proc finish {} {
    gds write $::gds_file
    quit -noprompt
}
