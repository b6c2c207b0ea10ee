# a tie with N+ 10 um from it, a well tap, on every metal a wide line
# beside its neighbour at exactly the least space, and two narrow Metal1
# lines closer than that
cell clean
tie 0 0 1 1
box activ 10 0 11 1
box nwell 30 -1 36 5
box activ 31 0 32 1

box metal1 0 10 5 10.31
box metal1 1 10.53 4 10.73
box metal1 0 12 14 22.01
box metal1 1 22.61 13 22.81
box metal1 20 10 25 10.2
box metal1 20 10.4 25 10.6
foreach layer {metal2 metal3 metal4 metal5} {
    box $layer 0 10 5 10.4
    box $layer 1 10.64 4 10.84
    box $layer 0 12 14 22.01
    box $layer 1 22.61 13 22.81
}
box topmetal2 0 30 60 35.01
box topmetal2 1 40.01 59 40.21
write $gds_file
