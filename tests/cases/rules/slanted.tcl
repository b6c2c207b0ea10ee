# an octagon of nSD:block over one Activ, a triangle of pSD over half of
# another, and no tie
cell slanted
box activ 0 0 4 4
polygon nsd_block {-2 0 0 -2 4 -2 6 0 6 4 4 6 0 6 -2 4}
box activ 10 0 14 4
polygon psd {10 4 14 4 14 0}
write $gds_file
