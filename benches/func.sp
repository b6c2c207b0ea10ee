punto-bias whole circuit, both trims searched at 27 C, outputs at the corner temperature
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

* normal mode at the corner temperature
* With atest_open=1 the fixture takes the tester off the pad from here on. Both searches
* above keep it on, as the production tester does.
alterparam ten = 0
alterparam vforce = 0
alterparam rforce = 1
alterparam tsel = 0
reset
op
if abs(v(xdut.cm) - v(xdut.vref)) > 0.1
  let failed = 1
end
let target = v(itarget)
let i0 = -i(vh0)
let i1 = -i(vh1)
let i2 = -i(vh2)
let i3 = -i(vh3)
let worst = 100*max(max(abs(i0/target - 1), abs(i1/target - 1)), max(abs(i2/target - 1), abs(i3/target - 1)))
let vref = v(xdut.vref)
let i0u = i0*1e6
let i1u = i1*1e6
let i2u = i2*1e6
let i3u = i3*1e6
echo "trim_v_code = $&vcode"
echo "trim_i_code = $&icode"
echo "vref_v = $&vref"
echo "iout0_ua = $&i0u"
echo "iout1_ua = $&i1u"
echo "iout2_ua = $&i2u"
echo "iout3_ua = $&i3u"
if failed = 0
  echo "iout_err_pct = $&worst"
else
  echo "func: the core left its operating point during the trim search"
end
.endc
.end
