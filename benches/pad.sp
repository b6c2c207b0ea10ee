punto-bias test-pad copy against each output at the same terminal voltage
.include ip/bias_top.sp
.include ip/bias_target.sp
.param tvcode=8 ticode=8 ten=1 tsel=0 vhold=0.5 rforce=1e15
vdd vdd 0 {vdd}

* test mode levels
vten tenx 0 {ten}
vtsel tselx 0 {tsel}

* tester forcing source on the outputs' hold line, so one sweep moves the pad and the outputs
vforce force hline 0

.include benches/fixture.sp
.include benches/dut.sp

.control
* loop state lives in the const plot, so it is declared before the first analysis
let failed = 0
let best = 1e9
let vcode = -1
let icode = -1
let k = 0
let vtop = 0
let points = 0
let lost = 0
let worst = 0
let worst_at = 0
let low = 0
let copyu = 0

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
let vtop = v(vdd)[0]
if vcode < 0 | icode < 0
  let failed = 1
  echo "pad: a trim search gave no code"
end

* copy mode at the corner temperature, pad and outputs swept together from 0.5 V to vdd
* The pad current leaves out the 1 nA/V of the tester's voltmeter. Behind 1 ohm against the
* outputs' 100 ohm, the pad sits 2 mV above their pins, under 0.01 % of copy current.
reset
dc vline 0.5 $&vtop 0.05
let points = length(v(hline))
if points < 2
  let failed = 1
  echo "pad: the sweep gave no points"
else
  let swept = v(hline)
  let copy = -i(vforce) - v(tester)/1e9
  let off = abs(v(xdut.cm) - v(xdut.vref))
  let here = 100*max(max(abs(copy/(-i(vh0)) - 1), abs(copy/(-i(vh1)) - 1)), max(abs(copy/(-i(vh2)) - 1), abs(copy/(-i(vh3)) - 1)))
  if abs(swept[points - 1] - vtop) > 1e-3 | abs(swept[0] - 0.5) > 1e-3
    let failed = 1
    echo "pad: the sweep did not span 0.5 V to vdd"
  end
  let k = 0
  while k < points
    if off[k] > 0.1
      let lost = 1
    end
    if here[k] > worst
      let worst = here[k]
      let worst_at = swept[k]
    end
    let k = k + 1
  end
  if lost = 1
    let failed = 1
    echo "pad: the core left its operating point"
  end
  let low = here[0]
  let copyu = copy[0]*1e6
end
echo "trim_v_code = $&vcode"
echo "trim_i_code = $&icode"
if failed = 0
  echo "copy_ua = $&copyu"
  echo "err_low_pct = $&low"
  echo "err_at_v = $&worst_at"
  echo "err_pct = $&worst"
end
.endc
.end
