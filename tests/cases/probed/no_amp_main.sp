* the main amplifier left out
.include tests/cases/probed/leaves.sp
.subckt bias_top vdd vss iout
xcore vref ca cb cm pg vdd vss core
xcmfb vref pg cm cm vdd vss cmfb_amp
xv2iamp vdd vss fb vref gate v2i_amp
xout gate fb iout vdd vss v2i
.ends bias_top
