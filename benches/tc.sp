punto-bias VREF temperature coefficient after the 27 C trim
.include ip/bias_top.sp
.include ip/bias_target.sp
.param tvcode=8 ticode=8 ten=1 tsel=0 vhold=0.5 vforce=0.5 rforce=1e15
* tvfix from 0 to 15 replaces the searched TRIM_V code (make records); -1 keeps the search
.param tvfix=-1
vtvfix tvfix 0 {tvfix}
vdd vdd 0 {vdd}
.include benches/mode.sp
.include benches/fixture.sp
.include benches/dut.sp

.control
* loop state lives in the const plot, so it is declared before the first analysis
let failed = 0
let best = 1e9
let vcode = -1
let k = 0
let tk = 0
let offmax = 0
let vpin = 0

* vref search at 27 C, read on the pin
option temp=27
dc vtvcode 0 15 1
let err = abs(v(pad) - v(vtarget))
let offstate = abs(v(xdut.cm) - v(xdut.vref))
while k < 16
  if offstate[k] > 0.1
    let failed = 1
    echo "tc: collector mean off vref at trim_v code $&k"
  end
  if err[k] < best
    let best = err[k]
    let vcode = k
  end
  let k = k + 1
end
if v(tvfix)[0] > -0.5
  let vcode = v(tvfix)[0]
end
let vpin = v(pad)[vcode]

alterparam tvcode = $&vcode

* normal mode, vref over temperature in 2.5 C steps
* the sweep starts cold and steps on from each solution; every point is checked
* for the core's operating point, because a lost core must fail the run
* At slow_cold a sample stopped at -30 C in 5 C steps, which 2.5 C steps run through.
alterparam ten = 0
alterparam vforce = 0
alterparam rforce = 1
reset
dc temp -40 125 2.5
let off = abs(v(xdut.cm) - v(xdut.vref))
let k = 0
while k < length(off)
  if off[k] > 0.1
    let failed = 1
    let tk = -40 + 2.5*k
    echo "tc: collector mean off vref at $&tk C"
  end
  if off[k] > offmax
    let offmax = off[k]
  end
  let k = k + 1
end
let vref = v(xdut.vref)
if const.failed = 0
  wrdata tc.dat vref
else
  echo "tc: the core left its operating point"
end
echo "trim_v_code = $&vcode"
echo "vref_pin_v = $&vpin"
let offmv = 1000*const.offmax
echo "cm_offset_max_mv = $&offmv"
.endc
.end
