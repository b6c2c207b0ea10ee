punto-bias supply rejection of VREF at 100 Hz after the 27 C trim
.include ip/bias_top.sp
.include ip/bias_target.sp
.param tvcode=8 ticode=8 ten=1 tsel=0 vhold=0.5 vforce=0.5 rforce=1e15
* tvfix from 0 to 15 replaces the searched TRIM_V code (make records); -1 keeps the search
.param tvfix=-1
vtvfix tvfix 0 {tvfix}
vdd vdd 0 dc {vdd} ac 1
.include benches/mode.sp
.include benches/fixture.sp
.include benches/dut.sp

.control
* loop state lives in the const plot, so it is declared before the first analysis
let failed = 0
let best = 1e9
let vcode = -1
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
if v(tvfix)[0] > -0.5
  let vcode = v(tvfix)[0]
end
alterparam tvcode = $&vcode

* normal mode at the corner temperature
alterparam ten = 0
alterparam vforce = 0
alterparam rforce = 1
reset
op
if abs(v(xdut.cm) - v(xdut.vref)) > 0.1
  let failed = 1
end
ac dec 10 1 10meg
meas ac psr find vdb(xdut.vref) at=100
meas ac psr_1k find vdb(xdut.vref) at=1k
let vref_db = vdb(xdut.vref)
echo "trim_v_code = $&vcode"
echo "psr_1khz_db = $&psr_1k"
if failed = 0
  wrdata psr.dat vref_db
  echo "psr_db = $&psr"
else
  echo "psr: the core left its operating point"
end
.endc
.end
