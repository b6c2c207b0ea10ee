# N+ fingers placed by an array and by turned and mirrored placements
cell finger
box activ 0 0 1 2

cell hierarchy
tie 0 0 1 2
aref finger 2 0 4 1 6.5 0
place finger 1 30 90
place finger 1 40 90 1
write $gds_file
