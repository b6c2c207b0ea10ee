punto-bias transfer of TRIM_V and TRIM_I at 27 C, the other trim at its searched code
.include ip/bias_top.sp
.include ip/bias_target.sp
.param tvcode=8 ticode=8 ten=1 tsel=0 vhold=0.5 vforce=0.5 rforce=1e15
vdd vdd 0 {vdd}
.include benches/mode.sp
.include benches/fixture.sp
.include benches/dut.sp

.control
* loop state lives in the const plot, so it is declared before the first analysis
let failed = 0
let best = 1e9
let vcode = -1
let icode = -1
let k = 0
let sign = 1
let step = 0
let high = -1e9
let low = 1e9
let vrange = 0
let vmean = 0
let vhigh = 0
let vlow = 0
let ilowend = 0
let ihighend = 0
let imean = 0
let ihigh = 0
let ilow = 0
let trimmed = 0
let vpinmv = 0
let iua = 0

* vref search at 27 C, read on the pin
option temp=27
dc vtvcode 0 15 1
let err = abs(v(pad) - v(vtarget))
let offstate = abs(v(xdut.cm) - v(xdut.vref))
while k < 16
  if offstate[k] > 0.1
    let failed = 1
  end
  if err[k] < best
    let best = err[k]
    let vcode = k
  end
  let k = k + 1
end
alterparam tvcode = $&vcode

* current search on the copy, pin forced to 0.5 V
alterparam tsel = 1
alterparam rforce = 1
reset
option temp=27
dc vticode 0 15 1
let err = abs(-i(vforce) - v(itarget))
let best = 1e9
let k = 0
while k < 16
  if err[k] < best
    let best = err[k]
    let icode = k
  end
  let k = k + 1
end
alterparam ticode = $&icode

* Steps are taken in the direction of the whole range, so a smallest step below zero
* means a code that moves backwards.

* vref at the pin for every TRIM_V code, in test mode as the tester reads it
alterparam tsel = 0
alterparam rforce = 1e15
reset
option temp=27
dc vtvcode 0 15 1
let vpin = v(pad)
let offstate = abs(v(xdut.cm) - v(xdut.vref))
let trimmed = vpin[vcode]
let vrange = vpin[15] - vpin[0]
let sign = 1
if vrange < 0
  let sign = -1
end
let high = -1e9
let low = 1e9
let k = 0
while k < 16
  if offstate[k] > 0.1
    let failed = 1
  end
  if k < 15
    let step = sign*(vpin[k+1] - vpin[k])
    if step > high
      let high = step
    end
    if step < low
      let low = step
    end
  end
  let k = k + 1
end
let vpinmv = 1e3*trimmed
let vrange = 1e3*vrange
let vmean = vrange/15
let vhigh = 1e3*high
let vlow = 1e3*low

* output current for every TRIM_I code, in normal mode, mean of the four outputs
* Ends are in % of the current at the searched code, and each step in % of the current
* before it.
alterparam tvcode = $&vcode
alterparam ten = 0
alterparam tsel = 0
alterparam vforce = 0
alterparam rforce = 1
reset
option temp=27
dc vticode 0 15 1
let sink = -(i(vh0) + i(vh1) + i(vh2) + i(vh3))/4
let offstate = abs(v(xdut.cm) - v(xdut.vref))
let trimmed = sink[icode]
let sign = 1
if sink[15] < sink[0]
  let sign = -1
end
let high = -1e9
let low = 1e9
let k = 0
while k < 16
  if offstate[k] > 0.1
    let failed = 1
  end
  if k < 15
    let step = sign*(sink[k+1] - sink[k])/sink[k]
    if step > high
      let high = step
    end
    if step < low
      let low = step
    end
  end
  let k = k + 1
end
let iua = 1e6*trimmed
let ilowend = 100*(sink[0]/trimmed - 1)
let ihighend = 100*(sink[15]/trimmed - 1)
let imean = 100*sign*((sink[15]/sink[0])^(1/15) - 1)
let ihigh = 100*high
let ilow = 100*low

echo "trim_v_code = $&vcode"
echo "trim_i_code = $&icode"
if failed = 0
  echo "vref_pin_trimmed_mv = $&vpinmv"
  echo "vref_range_mv = $&vrange"
  echo "vref_step_mean_mv = $&vmean"
  echo "vref_step_max_mv = $&vhigh"
  echo "vref_step_min_mv = $&vlow"
  echo "iout_trimmed_ua = $&iua"
  echo "iout_code0_pct = $&ilowend"
  echo "iout_code15_pct = $&ihighend"
  echo "iout_step_mean_pct = $&imean"
  echo "iout_step_max_pct = $&ihigh"
  echo "iout_step_min_pct = $&ilow"
else
  echo "trims: the core left its operating point"
end
.endc
.end
