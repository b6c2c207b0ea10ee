# a 4 um wide m1 between two m2 of the 2 um unit, dummies outside, on one centre
source [file join [file dirname [info script]] unit.tcl]
load wide_unit -silent
box 0um 0um 4um 1um
paint metal1
load unequal -silent
place pair__dummy_0 0 0
place pair__m2_0 3 0
place pair__m1_0 6 0 {} wide_unit
place pair__m2_1 11 0
place pair__dummy_1 14 0
finish
