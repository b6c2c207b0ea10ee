.subckt amp_main inp inn out hold bias vdd vss

* bias mirror, 1 uA in
xmb bias bias vss vss sg13_hv_nmos w=2u l=4u
xmbn pb bias vss vss sg13_hv_nmos w=2u l=4u
xmbp pb pb vdd vdd sg13_hv_pmos w=4u l=4u
xmt tail pb vdd vdd sg13_hv_pmos w=8u l=4u     $ 2 uA tail
xmo out pb vdd vdd sg13_hv_pmos w=20u l=4u     $ 5 uA, holds vb against the tester through the isolator

* input pair, cross-quad of 10 um units, 80 um2 a side for sub-mV offset
* The pair's well is tied to the tail. With the well on vdd, the gate-to-well
* capacitance coupled a fast supply ramp into the collectors.
xm1a n1 inp tail tail sg13_hv_pmos w=10u l=4u
xm1b n1 inp tail tail sg13_hv_pmos w=10u l=4u
xm2a d2 inn tail tail sg13_hv_pmos w=10u l=4u
xm2b d2 inn tail tail sg13_hv_pmos w=10u l=4u

* bleed into the diode side, so a starved pair turns m6 off and vb rises
xmbl d2 pb vdd vdd sg13_hv_pmos w=0.3u l=40u

* hold while startup ties the collectors, n1 parked at the mirror diode
* m6 then sinks what xmo sources, so the output stage adds nothing to vb while the core's
* sources set it, and the release starts from balance. Cutting the output stage off with
* series switches left their inner nodes at the rails, which threw vb by 0.2 V on release.
xmhold n1 hold d2 vss sg13_hv_nmos w=1u l=0.5u

* mirror load, ABBA of 2 um units
xm3a d2 d2 vss vss sg13_hv_nmos w=2u l=4u
xm3b d2 d2 vss vss sg13_hv_nmos w=2u l=4u
xm4a n1 d2 vss vss sg13_hv_nmos w=2u l=4u
xm4b n1 d2 vss vss sg13_hv_nmos w=2u l=4u

* output stage, W/L of 5 over the mirror's 1 sinks the 5 uA of xmo with n1 at d2
xm6 out n1 vss vss sg13_hv_nmos w=5u l=1u

* miller capacitor, 2.4 pF in four 20 um units because the layout generator stops at 30 um
xcm1 n1 cz cap_cmim w=20u l=20u
xcm2 n1 cz cap_cmim w=20u l=20u
xcm3 n1 cz cap_cmim w=20u l=20u
xcm4 n1 cz cap_cmim w=20u l=20u

* nulling resistor, 52 kohm in four straight 25 um units
xrz1 cz rz1 vss rppd w=0.5u l=25u
xrz2 rz1 rz2 vss rppd w=0.5u l=25u
xrz3 rz2 rz3 vss rppd w=0.5u l=25u
xrz4 rz3 out vss rppd w=0.5u l=25u

.ends amp_main
