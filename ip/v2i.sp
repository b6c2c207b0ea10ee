.subckt v2i gate fb ti0 ti1 ti2 ti3 pg iref vdd vss

* main rI length
* one micron of lmain is about 1 kohm of rI at typical
.param lmain=92.5u

* pass device and copy
xrs0 vdd s0 vss rppd w=0.5u l=100u             $ about 0.5 v drop, sets the mirror ratio
xmp0 fb gate s0 s0 sg13_hv_pmos w=32u l=4u    $ own well, gate stays above 1 v at 2.7 v
xrs1 vdd s1 vss rppd w=0.5u l=100u             $ same as xrs0
xmp1 iref gate s1 s1 sg13_hv_pmos w=32u l=4u  $ same as xmp0

* loop compensation
xcc gate vdd cap_cmim w=50u l=50u              $ 3.75 pf, dominant pole on the gate

* rI main part
xr0 fb r1 vss rppd w=1u l={lmain}           $ 111 kohm in four, same width as the units
xr1 r1 r2 vss rppd w=1u l={lmain}
xr2 r2 r3 vss rppd w=1u l={lmain}
xr3 r3 nb0 vss rppd w=1u l={lmain}

* trim segments, msb at the vss end
xu0 nb0 nb1 vss rppd w=1u l=7.4u                $ unit, 1.8 % of rI
xu1 nb1 u1 vss rppd w=1u l=7.4u
xu2 u1 nb2 vss rppd w=1u l=7.4u
xu3 nb2 u3 vss rppd w=1u l=7.4u
xu4 u3 u4 vss rppd w=1u l=7.4u
xu5 u4 u5 vss rppd w=1u l=7.4u
xu6 u5 nb3 vss rppd w=1u l=7.4u
xu7 nb3 u7 vss rppd w=1u l=7.4u                $ msb, eight units
xu8 u7 u8 vss rppd w=1u l=7.4u
xu9 u8 u9 vss rppd w=1u l=7.4u
xu10 u9 u10 vss rppd w=1u l=7.4u
xu11 u10 u11 vss rppd w=1u l=7.4u
xu12 u11 u12 vss rppd w=1u l=7.4u
xu13 u12 u13 vss rppd w=1u l=7.4u
xu14 u13 vss vss rppd w=1u l=7.4u

* segment switches
xs0 nb0 on0 nb1 vss sg13_hv_nmos w=40u l=0.45u  $ four in series stay near 0.14 % of rI
xs1 nb1 on1 nb2 vss sg13_hv_nmos w=40u l=0.45u
xs2 nb2 on2 nb3 vss sg13_hv_nmos w=40u l=0.45u
xs3 nb3 on3 vss vss sg13_hv_nmos w=40u l=0.45u

* trim buffers
xi0n tb0 ti0 vss vss sg13_hv_nmos w=0.5u l=0.45u  $ small load on the pin
xi0p tb0 ti0 vdd vdd sg13_hv_pmos w=1u l=0.4u
xd0n on0 tb0 vss vss sg13_hv_nmos w=1u l=0.45u   $ drives the switch gate
xd0p on0 tb0 vdd vdd sg13_hv_pmos w=2u l=0.4u
xi1n tb1 ti1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xi1p tb1 ti1 vdd vdd sg13_hv_pmos w=1u l=0.4u
xd1n on1 tb1 vss vss sg13_hv_nmos w=1u l=0.45u
xd1p on1 tb1 vdd vdd sg13_hv_pmos w=2u l=0.4u
xi2n tb2 ti2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xi2p tb2 ti2 vdd vdd sg13_hv_pmos w=1u l=0.4u
xd2n on2 tb2 vss vss sg13_hv_nmos w=1u l=0.45u
xd2p on2 tb2 vdd vdd sg13_hv_pmos w=2u l=0.4u
xi3n tb3 ti3 vss vss sg13_hv_nmos w=0.5u l=0.45u
xi3p tb3 ti3 vdd vdd sg13_hv_pmos w=1u l=0.4u
xd3n on3 tb3 vss vss sg13_hv_nmos w=1u l=0.45u
xd3p on3 tb3 vdd vdd sg13_hv_pmos w=2u l=0.4u

* ptat leg, a tenth of the core source
xmq iref pg q0 vdd sg13_hv_pmos w=0.8u l=4u     $ mpa width over ten
xq0 vdd q1 vss rppd w=0.5u l=115u               $ ten mpa resistor units
xq1 q1 q2 vss rppd w=0.5u l=115u
xq2 q2 q3 vss rppd w=0.5u l=115u
xq3 q3 q4 vss rppd w=0.5u l=115u
xq4 q4 q5 vss rppd w=0.5u l=115u
xq5 q5 q6 vss rppd w=0.5u l=115u
xq6 q6 q7 vss rppd w=0.5u l=115u
xq7 q7 q8 vss rppd w=0.5u l=115u
xq8 q8 q9 vss rppd w=0.5u l=115u
xq9 q9 q0 vss rppd w=0.5u l=115u

.ends v2i
