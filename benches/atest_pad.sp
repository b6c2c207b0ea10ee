* ATEST's pad as this chip connects it: the kit's analog pad (sg13g2_IOPadAnalog) with
* its core ground and its pad-ring ground on one net. This chip has one ground, VSS,
* and both grounds of the pad tap the substrate inside the pad, so they are one node;
* drawn as one port, the pad's layout matches its schematic. The pad's two supply
* rails stay two ports. Drawn by layout/pad.tcl, which places the kit's own layout.
.subckt atest_pad vss vdd iovdd pad padres
xpad vss vdd vss iovdd pad padres sg13g2_IOPadAnalog
.ends atest_pad
