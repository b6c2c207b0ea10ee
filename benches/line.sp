punto-bias line regulation of VREF and the outputs, VDD 2.7 to 3.6 V after both trims at 27 C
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
let off = 0
let vspan = 0
let ispan = 0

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

* normal mode at the corner temperature, vdd swept over the supply range
* Each figure is the spread over the range (largest minus smallest) over 0.9 V.
alterparam ten = 0
alterparam vforce = 0
alterparam rforce = 1
alterparam tsel = 0
reset
dc vdd 2.7 3.6 0.05
let off = abs(v(xdut.cm) - v(xdut.vref))
let k = 0
while k < length(off)
  if off[k] > 0.1
    let failed = 1
  end
  let k = k + 1
end
let vref = v(xdut.vref)
let vspan = (vecmax(vref) - vecmin(vref))/0.9
let vline = 1e3*vspan
let vppm = 1e6*vspan/mean(vref)
let i0 = -i(vh0)
let i1 = -i(vh1)
let i2 = -i(vh2)
let i3 = -i(vh3)
let s0 = (vecmax(i0) - vecmin(i0))/mean(i0)
let s1 = (vecmax(i1) - vecmin(i1))/mean(i1)
let s2 = (vecmax(i2) - vecmin(i2))/mean(i2)
let s3 = (vecmax(i3) - vecmin(i3))/mean(i3)
let ispan = 100*max(max(s0, s1), max(s2, s3))/0.9
echo "trim_v_code = $&vcode"
echo "trim_i_code = $&icode"
if failed = 0
  echo "vref_line_mv_per_v = $&vline"
  echo "vref_line_ppm_per_v = $&vppm"
  echo "iout_line_pct_per_v = $&ispan"
else
  echo "line: the core left its operating point"
end
.endc
.end
