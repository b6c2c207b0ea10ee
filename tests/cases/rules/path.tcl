# a bent Metal1 path 0.4 um wide with a 0.2 um line beside each leg
cell path
path metal1 0.4 {0 0 10 0 10 10}
box metal1 2 0.4 5 0.6
box metal1 10.4 2 10.6 4
write $gds_file
