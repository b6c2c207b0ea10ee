* device under test
xdut vdd 0 iout0 iout1 iout2 iout3 atest test_en test_sel tv0 tv1 tv2 tv3 ti0 ti1 ti2 ti3 bias_top

* operating-point hints for the self-biased loops
.nodeset v(xdut.vref)=1.04 v(xdut.ca)=1.04 v(xdut.cb)=1.04 v(xdut.cm)=1.04 v(xdut.kick)=0
.nodeset v(xdut.pg)={vdd-1.5} v(xdut.fb)=1.04 v(xdut.gate)={vdd-1.3} v(xdut.iref)=0.8
.nodeset v(xdut.xbias.ng)=0.55 v(xdut.xbias.pg)={vdd-0.83} v(xdut.xbias.ncas)=1.3 v(xdut.xbias.pc)={vdd-1.15} v(xdut.xbias.sx)=0
.nodeset v(xdut.bias_main)=0.79 v(xdut.bias_cm)=0.79 v(xdut.bias_su)=0.88
.nodeset v(xdut.xcore.ve)=0.37 v(xdut.xcore.e2)=0.42 v(xdut.xcore.sa)={vdd-0.3} v(xdut.xcore.sb)={vdd-0.3}
.nodeset v(xdut.xamp.n1)=0.7 v(xdut.xamp.d2)=0.71 v(xdut.xamp.tail)={vdd-1.07}
.nodeset v(xdut.xcmfb.n1)=1.16 v(xdut.xcmfb.d1)=0.72 v(xdut.xstart.kickb)={vdd}

* inner nodes of the core's resistor strings, from the middle trim code
* Without them the cold operating point failed on some mismatch samples. The layout
* labels these nets, so the same hints reach the extracted core.
.nodeset v(xdut.tie)=0 v(xdut.xstart.tdly)=0 v(xdut.xstart.tieb)={vdd}
.nodeset v(xdut.xcore.r2_1)=0.415 v(xdut.xcore.r2_2)=0.411 v(xdut.xcore.r2_3)=0.406 v(xdut.xcore.r2_4)=0.402 v(xdut.xcore.r2_5)=0.397 v(xdut.xcore.r2_6)=0.393 v(xdut.xcore.r2_7)=0.388 v(xdut.xcore.r2_8)=0.384 v(xdut.xcore.r2_9)=0.379 v(xdut.xcore.r2_10)=0.375
.nodeset v(xdut.xcore.r1_1)=0.359 v(xdut.xcore.r1_2)=0.347 v(xdut.xcore.r1_3)=0.336 v(xdut.xcore.r1_4)=0.324 v(xdut.xcore.r1_5)=0.313 v(xdut.xcore.r1_6)=0.302 v(xdut.xcore.r1_7)=0.290 v(xdut.xcore.r1_8)=0.279 v(xdut.xcore.r1_9)=0.268 v(xdut.xcore.r1_10)=0.256 v(xdut.xcore.r1_11)=0.245 v(xdut.xcore.r1_12)=0.233
.nodeset v(xdut.xcore.r1_13)=0.222 v(xdut.xcore.r1_14)=0.211 v(xdut.xcore.r1_15)=0.199 v(xdut.xcore.r1_16)=0.188 v(xdut.xcore.r1_17)=0.176 v(xdut.xcore.r1_18)=0.165 v(xdut.xcore.r1_19)=0.154 v(xdut.xcore.r1_20)=0.142 v(xdut.xcore.r1_21)=0.131 v(xdut.xcore.r1_22)=0.120 v(xdut.xcore.r1_23)=0.108 v(xdut.xcore.r1_24)=0.097
.nodeset v(xdut.xcore.t3)=0.085 v(xdut.xcore.t2)=0.043 v(xdut.xcore.t1)=0.021 v(xdut.xcore.t0)=0.009
.nodeset v(xdut.xcore.rc1)=1.04 v(xdut.xcore.rc2)=1.04 v(xdut.xcore.rc3)=1.04 v(xdut.xcore.rc4)=1.04 v(xdut.xcore.rc5)=1.04 v(xdut.xcore.rc6)=1.04 v(xdut.xcore.rc7)=1.04 v(xdut.xcore.rc8)=1.04 v(xdut.xcore.rc9)=1.04 v(xdut.xcore.ma)=1.04 v(xdut.xcore.mb)=1.04
.nodeset v(xdut.xcore.sa1)={vdd-0.15} v(xdut.xcore.sb1)={vdd-0.15}

* test mux state for the mode set by ten and tsel
.param vreq={ten*(1-tsel)} creq={ten*tsel}
.nodeset v(xdut.xtmux.sel)={vdd*tsel} v(xdut.xtmux.selb)={vdd*(1-tsel)}
.nodeset v(xdut.xtmux.vreqb)={vdd*(1-vreq)} v(xdut.xtmux.creqb)={vdd*(1-creq)}
.nodeset v(xdut.xtmux.gv0)={vdd*vreq} v(xdut.xtmux.gvb)={vdd*(1-vreq)} v(xdut.xtmux.gv)={vdd*vreq}
.nodeset v(xdut.xtmux.vd1)={vdd*(1-vreq)} v(xdut.xtmux.vdly)={vdd*vreq}
.nodeset v(xdut.xtmux.gc0)={vdd*creq} v(xdut.xtmux.gcb)={vdd*(1-creq)} v(xdut.xtmux.gc)={vdd*creq}
.nodeset v(xdut.xtmux.cd1)={vdd*(1-creq)} v(xdut.xtmux.cdly)={vdd*creq}

* pad hold, on in normal mode
* These moved the fresh -40 C operating-point failures of the records' tc samples from one
* sample to two others, and are kept because they match the mode of every testbench.
.nodeset v(xdut.xtmux.enb)={vdd*(1-ten)} v(xdut.xtmux.hold)=0
