# a group of one member and dummies
source [file join [file dirname [info script]] unit.tcl]
load one_member -silent
row pair 0 0 {dummy m1 m1 dummy}
finish
