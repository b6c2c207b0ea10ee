punto-bias output currents over temperature after both trims at 27 C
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
let tk = 0
let worst = 0
let target = 0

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

* normal mode, every output over temperature in 2.5 C steps
* the sweep starts cold and steps on from each solution; every point is checked
* for the core's operating point, because a lost core must fail the run
alterparam ten = 0
alterparam tsel = 0
alterparam vforce = 0
reset
dc temp -40 125 2.5
let off = abs(v(xdut.cm) - v(xdut.vref))
let target = v(itarget)
let here = 100*max(max(abs(-i(vh0)/target - 1), abs(-i(vh1)/target - 1)), max(abs(-i(vh2)/target - 1), abs(-i(vh3)/target - 1)))
let k = 0
while k < length(off)
  if off[k] > 0.1
    let failed = 1
    let tk = -40 + 2.5*k
    echo "iout: collector mean off vref at $&tk C"
  end
  if here[k] > worst
    let worst = here[k]
  end
  let k = k + 1
end

* output currents for the datasheet curves
* They are copied under names of their own, because wrdata reads "-i(vh0) -i(vh1)" as one
* expression and iout0 to iout3 are already node names.
let sink0 = -i(vh0)
let sink1 = -i(vh1)
let sink2 = -i(vh2)
let sink3 = -i(vh3)
echo "trim_v_code = $&vcode"
echo "trim_i_code = $&icode"
if const.failed = 0
  wrdata iout.dat sink0 sink1 sink2 sink3
  echo "err_pct = $&worst"
else
  echo "iout: the core left its operating point"
end
.endc
.end
