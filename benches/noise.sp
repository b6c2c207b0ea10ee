punto-bias VREF noise in normal mode after the 27 C trim
.include ip/bias_top.sp
.include ip/bias_target.sp
.param tvcode=8 ticode=8 ten=1 tsel=0 vhold=0.5 vforce=0.5 rforce=1e15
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

* ngspice's per-device totals are wrong for the kit's OSDI devices (PSP and r3_cmc), so
* every noise source of every device is written out and scripts/noise.tcl sums the sources.
* Densities stay in V^2/Hz (sqrnoise), so a source that a model gives a negative density
* stays negative, where the script counts it, instead of turning into nan. The OSDI source
* names hold spaces, which wrdata cannot carry, so the plot goes to an ascii rawfile.
set sqrnoise
noise v(xdut.vref) vdd dec 10 0.1 100k 1
setplot noise1
set filetype=ascii
write noise.raw
echo "trim_v_code = $&vcode"
if failed = 1
  echo "noise: the core left its operating point"
end
.endc
.end
