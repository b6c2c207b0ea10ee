# ABBA without dummies, last m1 moved 1.5 um right, first m2 flipped sideways
source [file join [file dirname [info script]] unit.tcl]
load narrow -silent
place pair__m1_0 0 0
place pair__m2_0 3 0 sideways
place pair__m2_1 6 0
place pair__m1_1 10.5 0
finish
