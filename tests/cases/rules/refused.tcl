# a block that the rules cannot measure, one for each kind
cell child
box activ 0 0 1 1
cell refused
switch -- $kind {
    absent_child {
        place absent 0 0
    }
    loop {
        place loop_back 0 0
        cell loop_back
        place refused 5 5
    }
    slanted_metal {
        polygon metal2 {0 0 4 0 4 4}
    }
    magnified {
        place child 0 0 0 0 2
    }
    turned {
        place child 0 0 45
    }
    round_path {
        path metal1 0.4 {0 0 5 0} 1
    }
    odd_path {
        path metal1 0.401 {0 0 5 0}
    }
    other_layer {
        box 63/0 0 0 1 1
    }
    empty {
    }
}
write $gds_file
