# N+ of 1 x 1 um whose far corner lies dx and dy beyond the corner of a
# 1 x 1 um tie, which may have no contact
cell lub
if {$contacted} {
    tie 0 0 1 1
} else {
    box activ 0 0 1 1
    box psd -0.1 -0.1 1.1 1.1
}
box activ $dx $dy [expr {$dx + 1}] [expr {$dy + 1}]
write $gds_file
