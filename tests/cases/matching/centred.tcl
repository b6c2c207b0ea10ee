# a dummied row ABBA and a ring of eight q2 around one q1 inside a ring of
# dummies, both on their common centres; guard_0 belongs to no group
source [file join [file dirname [info script]] unit.tcl]
load centred -silent
row pair 0 0 {dummy m1 m2 m2 m1 dummy}
foreach column {0 1 2 3 4} {
    foreach line {0 1 2 3 4} {
        set x [expr {3 * $column}]
        set y [expr {4 + 2 * $line}]
        if {$column == 2 && $line == 2} {
            place hbt__q1_0 $x $y
        } elseif {$column >= 1 && $column <= 3 && $line >= 1 && $line <= 3} {
            place hbt__q2_[incr q2] $x $y
        } else {
            place hbt__dummy_[incr dummy] $x $y
        }
    }
}
place guard_0 30 30
finish
