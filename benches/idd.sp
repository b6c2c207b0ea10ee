punto-bias supply current in normal mode, from a transient after power-up
.include ip/bias_top.sp
.include ip/bias_target.sp
.param tvcode=8 ticode=8 ten=0 tsel=0 vhold=0.5 vforce=0 rforce=1
* the whole run is in normal mode, so atest_open=1 leaves the pad unconnected throughout
vdd vdd 0 pwl 0 0 10u {vdd}
.include benches/mode.sp
.include benches/fixture.sp
.include benches/dut.sp

.control
* the outputs draw from their own 0.5 V sources, so vdd carries no delivered current
save vdd#branch xdut.vref
tran 20n 100u
meas tran idd_a avg vdd#branch from=80u to=100u
meas tran vref_v find xdut.vref at=100u
let idd = -1e6*idd_a
echo "idd_ua = $&idd"
.endc
.end
