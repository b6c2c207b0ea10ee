* the main amplifier's output reaches nothing else
.include tests/cases/probed/leaves.sp
.subckt bias_top vdd vss iout
xcore vb ca cb cm pg vdd vss core
xamp vref ca cb vdd vss amp_main
xcmfb vb pg cm cm vdd vss cmfb_amp
xv2iamp vdd vss fb vb gate v2i_amp
xout gate fb iout vdd vss v2i
.ends bias_top
