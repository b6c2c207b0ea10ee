# gaps of 0.20 and 0.21 um beside wide Metal1, drawn in the given order
cell spacing_two
set pairs {{{0 0 5 0.5} {1 0.7 4 0.9}} {{0 10 5 10.5} {1 10.71 4 10.91}}}
if {$order eq "wider_first"} {
    set pairs [lreverse $pairs]
}
foreach pair $pairs {
    foreach shape $pair {
        box metal1 {*}$shape
    }
}
write $gds_file
