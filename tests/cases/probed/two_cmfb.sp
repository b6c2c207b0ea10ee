* two common-mode amplifiers, so the common-mode loop has no single place to open
.include tests/cases/probed/leaves.sp
.subckt bias_top vdd vss iout
xcore vref ca cb cm pg vdd vss core
xamp vref ca cb vdd vss amp_main
xcmfb vref pg cm cm vdd vss cmfb_amp
xcmfb2 vref pg cm cm vdd vss cmfb_amp
xv2iamp vdd vss fb vref gate v2i_amp
xout gate fb iout vdd vss v2i
.ends bias_top
