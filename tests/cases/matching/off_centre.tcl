# the row of centred.tcl with its last m1 moved 1.5 um right and the dummy beyond it 3 um
source [file join [file dirname [info script]] unit.tcl]
load off_centre -silent
row pair 0 0 {dummy m1 m2 m2}
place pair__m1_1 13.5 0
place pair__dummy_1 18 0
finish
