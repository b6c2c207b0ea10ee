punto-bias output compliance from 0.5 V to VDD after both trims at 27 C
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
let vtop = 0
let span = 0
let held = 0
let worst = 0
let crossed = 0
let dev0 = 0
let dev1 = 0
let dev2 = 0
let dev3 = 0
let top0 = 0
let top1 = 0
let top2 = 0
let top3 = 0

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
alterparam ten = 0
alterparam tsel = 0
alterparam vforce = 0
reset
op
if abs(v(xdut.cm) - v(xdut.vref)) > 0.1
  let failed = 1
end
let vtop = v(vdd)

* each output from 0.5 V to VDD, the other three held at 0.5 V
* Voltages are those of the holding source, 2 mV above the pin behind its 100 ohm line.
* The output holds up to the first point where it leaves 1 % of its current at 0.5 V,
* interpolated between sweep points.
let span = vtop - 0.5
foreach out 0 1 2 3
  dc vh$out 0 $&span 0.01
  let swept = v(h$out)
  let sink = -i(vh$out)
  let dev = 100*abs(sink/sink[0] - 1)
  let off = abs(v(xdut.cm) - v(xdut.vref))
  if abs(swept[length(swept) - 1] - vtop) > 1e-3
    let failed = 1
    echo "compliance: the sweep of iout$out stopped short of vdd"
  end
  let worst = 0
  let crossed = 0
  let held = swept[length(swept) - 1]
  let k = 0
  while k < length(dev)
    if off[k] > 0.1
      let failed = 1
    end
    if dev[k] > worst
      let worst = dev[k]
    end
    if crossed = 0
      if dev[k] > 1
        let crossed = 1
        let held = swept[k-1] + (swept[k] - swept[k-1])*(1 - dev[k-1])/(dev[k] - dev[k-1])
      end
    end
    let k = k + 1
  end
  let dev$out = worst
  let top$out = held
end
let lowest = min(min(top0, top1), min(top2, top3))

echo "trim_v_code = $&vcode"
echo "trim_i_code = $&icode"
echo "vdd_v = $&vtop"
if failed = 0
  echo "iout0_dev_pct = $&dev0"
  echo "iout1_dev_pct = $&dev1"
  echo "iout2_dev_pct = $&dev2"
  echo "iout3_dev_pct = $&dev3"
  echo "hold_1pct_v = $&lowest"
else
  echo "compliance: the core left its operating point"
end
.endc
.end
