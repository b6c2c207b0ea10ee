* trim codes as node voltages, so a dc sweep of vtvcode or vticode scans all 16 codes
vtvcode tvcode 0 {tvcode}
vticode ticode 0 {ticode}

* control pins, 3.3 V logic through 1 kohm
bptv0 ptv0 0 v=v(vdd)*(floor(v(tvcode)+0.01) - 2*floor(v(tvcode)/2+0.01))
bptv1 ptv1 0 v=v(vdd)*(floor(v(tvcode)/2+0.01) - 2*floor(v(tvcode)/4+0.01))
bptv2 ptv2 0 v=v(vdd)*(floor(v(tvcode)/4+0.01) - 2*floor(v(tvcode)/8+0.01))
bptv3 ptv3 0 v=v(vdd)*floor(v(tvcode)/8+0.01)
bpti0 pti0 0 v=v(vdd)*(floor(v(ticode)+0.01) - 2*floor(v(ticode)/2+0.01))
bpti1 pti1 0 v=v(vdd)*(floor(v(ticode)/2+0.01) - 2*floor(v(ticode)/4+0.01))
bpti2 pti2 0 v=v(vdd)*(floor(v(ticode)/4+0.01) - 2*floor(v(ticode)/8+0.01))
bpti3 pti3 0 v=v(vdd)*floor(v(ticode)/8+0.01)
bpten pten 0 v=v(vdd)*v(tenx)
bptsel ptsel 0 v=v(vdd)*v(tselx)
rtv0 ptv0 tv0 1k
rtv1 ptv1 tv1 1k
rtv2 ptv2 tv2 1k
rtv3 ptv3 tv3 1k
rti0 pti0 ti0 1k
rti1 pti1 ti1 1k
rti2 pti2 ti2 1k
rti3 pti3 ti3 1k
rten pten test_en 1k
rtsel ptsel test_sel 1k

* outputs held on one line at 0.5 V, each through 100 ohm and 2 pF
vline hline 0 {vhold}
vh0 h0 hline 0
vh1 h1 hline 0
vh2 h2 hline 0
vh3 h3 hline 0
rl0 h0 iout0 100
rl1 h1 iout1 100
rl2 h2 iout2 100
rl3 h3 iout3 100
cl0 iout0 0 2p
cl1 iout1 0 2p
cl2 iout2 0 2p
cl3 iout3 0 2p

* analog pad and tester, a 1 Gohm 50 pF voltmeter or a forcing ammeter
* In normal mode the tester holds the pad at 0 V, its usual state on the production
* tester. atest_open=1 takes the tester off the pad in normal mode, as for an unbonded
* pad in the field. The switch follows the ten parameter, so a bench that changes mode
* within one transient (events) keeps the tester on the pad.
* the pad's resistors take their body from sub!, which the pad library leaves open
* (extracted from the layout, they take it from vss)
.global sub!
vsub sub! 0 0
.param atest_open=0
.include atest_pad.sp
xpad 0 vdd vdd pad atest atest_pad
rprobe pad tester {1 + 1e15*atest_open*(1 - ten)}
rtester tester 0 1g
ctester tester 0 50p
rforce force tester {rforce}

* trim targets as nodes the control scripts can read
vtarget vtarget 0 {vref_target}
vitarget itarget 0 {iout_target}

