* the three amplifiers with their ports in another order than in ip/
.subckt amp_main out inp inn vdd vss
.ends amp_main
.subckt cmfb_amp ref out mean miller vdd vss
.ends cmfb_amp
.subckt v2i_amp vdd vss inp inn out
.ends v2i_amp
