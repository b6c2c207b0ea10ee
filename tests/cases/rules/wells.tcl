# a contacted p+ Activ inside an NWell, N+ beside the well, and N+ inside
# the well and under PWell:block
cell wells
box nwell -2 -2 3 3
tie 0 0 1 1
box activ -1 0 -0.5 1
box activ 6 0 7 1
box pwell_block 20 -1 24 3
box activ 21 0 22 1
write $gds_file
