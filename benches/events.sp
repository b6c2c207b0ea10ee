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
save xdut.vref xdut.ca xdut.cb xdut.xcore.ve xdut.xcore.e2 xdut.kick vdd
save xdut.xtmux.gv xdut.xtmux.gvb xdut.xtmux.gc xdut.xtmux.gcp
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

* break-before-make on the four changes between the vref and copy paths, alternately
* from vref to copy and back
* A switch counts as closing once its gate is 0.5 V past its off level, so the gap runs
* from the last gate of the opening path to the first gate of the closing one. Each
* measure starts from -1, because a failed meas keeps its old value.
let vref_n = xdut.xtmux.gv - 0.5
let vref_p = vdd - 0.5 - xdut.xtmux.gvb
let copy_n = xdut.xtmux.gc - 0.5
let copy_p = vdd - 0.5 - xdut.xtmux.gcp
let gap_min = 1
let missed = 0
let to_copy = 1
foreach edge 180u 200u 280u 300u
  if to_copy = 1
    let opening_n = vref_n
    let opening_p = vref_p
    let closing_n = copy_n
    let closing_p = copy_p
  else
    let opening_n = copy_n
    let opening_p = copy_p
    let closing_n = vref_n
    let closing_p = vref_p
  end
  let open_n = -1
  let open_p = -1
  let close_n = -1
  let close_p = -1
  meas tran open_n when opening_n=0 fall=1 from=$edge
  meas tran open_p when opening_p=0 fall=1 from=$edge
  meas tran close_n when closing_n=0 rise=1 from=$edge
  meas tran close_p when closing_p=0 rise=1 from=$edge
  if min(min(open_n, open_p), min(close_n, close_p)) < 0
    let missed = 1
  end
  let gap = min(close_n, close_p) - max(open_n, open_p)
  if gap < gap_min
    let gap_min = gap
  end
  let to_copy = 1 - to_copy
end
if missed = 0
  let bbm_gap_ns = gap_min*1e9
  echo "bbm_gap_ns = $&bbm_gap_ns"
else
  echo "events: a switch gate of the test paths did not cross on a mode change"
end
.endc
.end
