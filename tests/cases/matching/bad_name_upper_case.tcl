# a centred row, and one unit whose member is in upper case
source [file join [file dirname [info script]] unit.tcl]
load bad_name -silent
row pair 0 0 {dummy m1 m2 m2 m1 dummy}
place pair__M1_2 0 3
finish
