# ATEST's pad: the kit's analog pad placed as drawn in the kit, with the ports of
# benches/atest_pad.sp labelled in the top cell. Writes build/gds/atest_pad.gds.
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout/pad.tcl
drc off
crashbackups stop

# the kit's cell keeps its own layers
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds

cellname create atest_pad
load atest_pad
units microns
box 0 0 0 0
getcell sg13g2_IOPadAnalog child 0 0

# a port label on a small metal3 patch over the rail that carries it
proc pin {name x y} {
    box [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    paint metal3
    box $x $y $x $y
    label $name c metal3
    port make
}

# Places are those of the kit cell's own Metal3 labels (in um, cell origin at 0 0).
# The three iovss pieces carry vss, which the substrate joins inside the pad; the
# pieces of vss and of iovdd are joined by the level above, as by a pad ring.
pin vss 42.065 152.87
pin vss 40.925 131.715
pin vss 40.925 51.23
pin vss 40.58 24.435
pin vdd 41.305 171.545
pin iovdd 40.225 109.545
pin iovdd 38.825 82.55
pin pad 38.49 179.855
pin padres 57.605 179.855

load atest_pad
select top cell
file mkdir build/gds
gds write build/gds/atest_pad.gds
quit -noprompt
