# a centred row, and a unit of a copy of the unit cell drawn on its first m1
source [file join [file dirname [info script]] unit.tcl]
load copy -silent
box 0um 0um 2um 1um
paint metal1
load shared_centre -silent
row pair 0 0 {dummy m1 m2 m2 m1 dummy}
box 3um 0um 3um 0um
getcell copy
identify pair__m2_2
finish
