punto-bias power-up from a 10 us supply ramp, settling and every npn13G2 voltage
.include ip/bias_top.sp
.include ip/bias_target.sp
.param tvcode=8 ticode=8 ten=0 tsel=0 vhold=0.5 vforce=0 rforce=1
* the whole run is in normal mode, so atest_open=1 leaves the pad unconnected throughout
* tramp is the supply ramp, 10 us for sign-off; make records runs 1 us and 1 ms
.param tramp=10u
.csparam tramp={tramp}
vdd vdd 0 pwl 0 0 {tramp} {vdd}
.include benches/mode.sp
.include benches/fixture.sp
.include benches/dut.sp

.control
save xdut.vref xdut.ca xdut.cb xdut.xcore.ve xdut.xcore.e2 vh0#branch vh1#branch vh2#branch vh3#branch
* the step follows slow ramps, so a 10 ms ramp stays a few thousand points
let tstop = tramp + 100u
let tstep = 20n
if tramp > 20u
  let tstep = tramp/1000
end
tran $&tstep $&tstop
let vce = max(xdut.ca - xdut.xcore.ve, xdut.cb - xdut.xcore.e2)
let vbe_reverse = max(xdut.xcore.ve - xdut.vref, xdut.xcore.e2 - xdut.vref)
meas tran vce_max_v max vce
meas tran vbe_reverse_max_v max vbe_reverse
let vbc = max(xdut.vref - xdut.ca, xdut.vref - xdut.cb)
meas tran vbc_max_v max vbc
let iout0 = -vh0#branch
let iout1 = -vh1#branch
let iout2 = -vh2#branch
let iout3 = -vh3#branch
let vref = xdut.vref
wrdata settle.dat vref iout0 iout1 iout2 iout3
.endc
.end
