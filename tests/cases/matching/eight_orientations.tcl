# one unit in each of the eight orientations, and a dummy unturned
source [file join [file dirname [info script]] unit.tcl]
load eight -silent
set x 0
foreach turns {{} sideways upsidedown {sideways upsidedown} clockwise {clockwise sideways}
        {clockwise upsidedown} {clockwise sideways upsidedown}} {
    place orient__u[incr x]_0 [expr {5 * $x}] 0 $turns
}
place orient__dummy_0 0 10
finish
