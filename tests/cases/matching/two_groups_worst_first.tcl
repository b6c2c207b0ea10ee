# alpha: last m1 moved 3 um up; beta: last m1 moved 1.5 um right
source [file join [file dirname [info script]] unit.tcl]
load two_groups -silent
row alpha 0 0 {dummy m1 m2 m2}
place alpha__m1_1 12 3
place alpha__dummy_1 15 0
row beta 0 10 {dummy m1 m2 m2}
place beta__m1_1 13.5 10
place beta__dummy_1 18 10
finish
