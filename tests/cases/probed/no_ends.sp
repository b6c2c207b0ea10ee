* a top cut off before its .ends
.include tests/cases/probed/leaves.sp
.subckt bias_top vdd vss iout
xcore vref ca cb cm pg vdd vss core
xamp vref ca cb vdd vss amp_main
