punto-bias supply steps and test-mode changes after power-up
.include ip/bias_top.sp
.include ip/bias_target.sp
.param tvcode=8 ticode=8 ten=0 tsel=0 vhold=0.5 vforce=0 rforce=100

* 1 us supply steps between 2.7 and 3.6 V once settled
vdd vdd 0 pwl 0 0 10u {vdd} 60u {vdd} 61u 3.6 80u 3.6 81u 2.7 100u 2.7 101u 3.6 120u 3.6 121u 2.7 140u 2.7 141u {vdd}

* mode changes with 10 ns edges, the tester forcing the pin to 0 V and then to vdd
vten tenx 0 pwl 0 0 160u 0 160.01u 1 220u 1 220.01u 0 260u 0 260.01u 1 320u 1 320.01u 0
vtsel tselx 0 pwl 0 0 180u 0 180.01u 1 200u 1 200.01u 0 280u 0 280.01u 1 300u 1 300.01u 0
* the tester force ramps in 1 us through 100 ohm of unit and cable
* A 10 ns edge, or a 1 ohm source, stalls ngspice in the pad's clamps at fast_hot.
vtester force 0 pwl 0 0 240u 0 241u {vdd}

.include benches/fixture.sp
.include benches/dut.sp

.control
save xdut.vref xdut.ca xdut.cb xdut.xcore.ve xdut.xcore.e2 xdut.kick
tran 20n 340u
let vce = max(xdut.ca - xdut.xcore.ve, xdut.cb - xdut.xcore.e2)
let vbe_reverse = max(xdut.xcore.ve - xdut.vref, xdut.xcore.e2 - xdut.vref)
meas tran vce_max_v max vce from=55u to=340u
meas tran vbe_reverse_max_v max vbe_reverse from=55u to=340u
let vbc = max(xdut.vref - xdut.ca, xdut.vref - xdut.cb)
meas tran vbc_max_v max vbc from=55u to=340u
meas tran vref_min_v min xdut.vref from=55u to=340u
meas tran vref_max_v max xdut.vref from=55u to=340u
meas tran kick_max_v max xdut.kick from=55u to=340u
.endc
.end
