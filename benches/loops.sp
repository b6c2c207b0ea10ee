punto-bias loop gain of every feedback loop, probed where each loop has a single path
.include ip/bias_top.sp
.include ip/bias_target.sp
.param tvcode=8 ticode=8 ten=0 tsel=0 vhold=0.5 vforce=0 rforce=1
vdd vdd 0 {vdd}
.include benches/mode.sp
.include benches/fixture.sp

* the top wiring with each loop opened for its probe: the brokaw and converter loops at
* their amplifier outputs, the common-mode loop at the cmfb_amp input gate, because its
* miller capacitor returns from n1 to the collector mean without passing pg
.include benches/loops_top.sp

xdut vdd 0 iout0 iout1 iout2 iout3 atest test_en test_sel tv0 tv1 tv2 tv3 ti0 ti1 ti2 ti3 vref_amp vref cm cm_gate gate_amp gate bias_top_probed

* probes, a series source and a shunt current at each opened output
vpvref vref vref_amp dc 0 ac 0
ipvref 0 vref dc 0 ac 0
* vpcm also steps by 1 mV at 20 us, a closed-loop reference step for the collector mean
vpcm cm_gate cm dc 0 ac 0 pwl 0 0 20u 0 20.01u 1m
ipcm 0 cm_gate dc 0 ac 0
vpgate gate gate_amp dc 0 ac 0
ipgate 0 gate dc 0 ac 0

.nodeset v(vref)=1.04 v(xdut.ca)=1.04 v(xdut.cb)=1.04 v(cm)=1.04 v(xdut.kick)=0
.nodeset v(xdut.pg)={vdd-1.5} v(xdut.fb)=1.04 v(gate)={vdd-1.3}
.nodeset v(xdut.xtmux.sel)={vdd*tsel} v(xdut.xtmux.selb)={vdd*(1-tsel)}
.nodeset v(xdut.xtmux.vreqb)={vdd*(1-vreq)} v(xdut.xtmux.creqb)={vdd*(1-creq)}
.nodeset v(xdut.xtmux.gv0)={vdd*vreq} v(xdut.xtmux.gvb)={vdd*(1-vreq)} v(xdut.xtmux.gv)={vdd*vreq}
.nodeset v(xdut.xtmux.vd1)={vdd*(1-vreq)} v(xdut.xtmux.vdly)={vdd*vreq}
.nodeset v(xdut.xtmux.gc0)={vdd*creq} v(xdut.xtmux.gcb)={vdd*(1-creq)} v(xdut.xtmux.gc)={vdd*creq}
.nodeset v(xdut.xtmux.cd1)={vdd*(1-creq)} v(xdut.xtmux.cdly)={vdd*creq}
.param vreq={ten*(1-tsel)} creq={ten*tsel}

.control
* tian's method: a voltage run and a current run at each probe
op
if abs(v(cm) - v(vref)) > 0.1
  echo "loops: the core is off its operating point"
  quit 1
end
alter vpvref acmag=1
ac dec 20 1m 1g
alter vpvref acmag=0
alter ipvref acmag=1
ac dec 20 1m 1g
alter ipvref acmag=0
alter vpcm acmag=1
ac dec 20 1m 1g
alter vpcm acmag=0
alter ipcm acmag=1
ac dec 20 1m 1g
alter ipcm acmag=0
alter vpgate acmag=1
ac dec 20 1m 1g
alter vpgate acmag=0
alter ipgate acmag=1
ac dec 20 1m 1g
alter ipgate acmag=0
let brokaw = -1/(1 - 1/(2*(ac1.i(vpvref)*ac2.v(vref) - ac1.v(vref)*ac2.i(vpvref)) + ac1.v(vref) + ac2.i(vpvref)))
let cmfb = -1/(1 - 1/(2*(ac3.i(vpcm)*ac4.v(cm_gate) - ac3.v(cm_gate)*ac4.i(vpcm)) + ac3.v(cm_gate) + ac4.i(vpcm)))
let v2i = -1/(1 - 1/(2*(ac5.i(vpgate)*ac6.v(gate) - ac5.v(gate)*ac6.i(vpgate)) + ac5.v(gate) + ac6.i(vpgate)))
wrdata loop_brokaw.dat brokaw
wrdata loop_cmfb.dat cmfb
wrdata loop_v2i.dat v2i

* closed-loop step of the collector mean, 1 mV on its sense input at 20 us
* It shows the common-mode loop and the miller loop inside cmfb_amp together.
tran 50n 220u
wrdata step_cm.dat v(cm)

* brokaw loop again with vref routed to the loaded pad, tester as a voltmeter
alterparam ten = 1
alterparam rforce = 1e15
reset
op
alter vpvref acmag=1
ac dec 20 1m 1g
alter vpvref acmag=0
alter ipvref acmag=1
ac dec 20 1m 1g
alter ipvref acmag=0
let brokaw_test = -1/(1 - 1/(2*(ac7.i(vpvref)*ac8.v(vref) - ac7.v(vref)*ac8.i(vpvref)) + ac7.v(vref) + ac8.i(vpvref)))
wrdata loop_brokaw_test.dat brokaw_test
.endc
.end
