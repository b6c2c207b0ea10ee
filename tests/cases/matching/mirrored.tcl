# the row of centred.tcl with its second m2 flipped sideways
source [file join [file dirname [info script]] unit.tcl]
load mirrored -silent
row pair 0 0 {dummy m1 m2}
place pair__m2_1 9 0 sideways
place pair__m1_1 12 0
place pair__dummy_1 15 0
finish
