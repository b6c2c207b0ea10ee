# a 0.2 um Metal1 line widened to 0.5 um over the given length on the side
# away from a 0.2 um line at 0.2 um, which faces it over 5 um
cell bump
box metal1 0 0 5 0.2
box metal1 2 -0.3 [expr {2 + $length}] 0.2
box metal1 0 0.4 5 0.6
write $gds_file
