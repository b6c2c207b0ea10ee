# last m1 moved 3 um up, first dummy flipped upside down
source [file join [file dirname [info script]] unit.tcl]
load wide -silent
place pair__dummy_0 0 0 upsidedown
row pair 3 0 {m1 m2 m2}
place pair__m1_1 12 3
place pair__dummy_1 15 0
finish
