# alpha: last m1 moved 1.5 um right; beta: last m1 moved 3 um up
source [file join [file dirname [info script]] unit.tcl]
load two_groups -silent
row alpha 0 0 {dummy m1 m2 m2}
place alpha__m1_1 13.5 0
place alpha__dummy_1 18 0
row beta 0 10 {dummy m1 m2 m2}
place beta__m1_1 12 13
place beta__dummy_1 15 10
finish
