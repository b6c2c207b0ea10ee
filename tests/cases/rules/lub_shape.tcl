# one N+ area of two boxes, the arm that reaches farther drawn first or second
cell lub_shape
tie 0 0 1 1
set arms {{5 0 6 10} {6 9 22 10}}
if {$order eq "far_first"} {
    set arms [lreverse $arms]
}
foreach arm $arms {
    box activ {*}$arm
}
write $gds_file
