* leaf blocks
.include ip/bias.sp
.include ip/bgr_core.sp
.include ip/amp_main.sp
.include ip/cmfb_amp.sp
.include ip/startup.sp
.include ip/v2i_amp.sp
.include ip/v2i.sp
.include ip/sinks.sp
.include ip/tmux.sp

.subckt bias_top vdd vss iout0 iout1 iout2 iout3 atest test_en test_sel tv0 tv1 tv2 tv3 ti0 ti1 ti2 ti3

* reference
xbias bias_main bias_cm bias_v2i bias_su vdd vss bias
xcore vref ca cb cm pg tie tv0 tv1 tv2 tv3 vdd vss bgr_core
xamp ca cb vref tie bias_main vdd vss amp_main
xcmfb cm cm vref pg kick bias_cm vdd vss cmfb_amp
xstart pg vref kick tie bias_su vdd vss startup

* converter and outputs
xv2iamp fb vref gate bias_v2i vdd vss v2i_amp
xv2i gate fb ti0 ti1 ti2 ti3 pg iref vdd vss v2i
xsinks iref iout0 iout1 iout2 iout3 copy vdd vss sinks

* test access
xtmux vref copy atest test_en test_sel vdd vss tmux

* estimated wire loads between blocks, 0.2 fF/um of routing
* ca, cb and cm lie inside the drawn core, whose extraction carries them
cwvref vref vss 40f
cwpg pg vss 40f
cwgate gate vss 20f
cwfb fb vss 10f
cwiref iref vss 60f
cwcopy copy vss 20f
cwbias1 bias_main vss 20f
cwbias2 bias_cm vss 20f
cwbias3 bias_v2i vss 20f
cwbias4 bias_su vss 20f
cwatest atest vss 40f

.ends bias_top
