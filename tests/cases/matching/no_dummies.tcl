# a centred row ABBA without dummies
source [file join [file dirname [info script]] unit.tcl]
load no_dummies -silent
row pair 0 0 {m1 m2 m2 m1}
finish
