# instances without a double underscore only
source [file join [file dirname [info script]] unit.tcl]
load no_groups -silent
place q1_0 0 0
place q2_0 3 0
finish
