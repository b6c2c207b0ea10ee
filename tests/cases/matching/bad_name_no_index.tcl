# a centred row, and one unit whose name lacks its index
source [file join [file dirname [info script]] unit.tcl]
load bad_name -silent
row pair 0 0 {dummy m1 m2 m2 m1 dummy}
place pair__m1 0 3
finish
