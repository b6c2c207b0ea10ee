.subckt cmfb_amp mean miller ref out hold bias vdd vss

* bias mirror, 1 uA in
xmb bias bias vss vss sg13_hv_nmos w=2u l=4u
xmbn pb bias vss vss sg13_hv_nmos w=1u l=4u
xmbp pb pb vdd vdd sg13_hv_pmos w=2u l=4u
xmta sa pb vdd vdd sg13_hv_pmos w=2u l=4u
xmtb sb pb vdd vdd sg13_hv_pmos w=2u l=4u
xmt2 s2 pb vdd vdd sg13_hv_pmos w=14u l=4u     $ 3.5 uA, with the 0.76 preset it spans 0.76 to 1.5 of the core branch current

* pmos input pair on split tails, the resistor between them sets gm near 2.5 uS
* each input in a well of its own on its source, as in amp_main
xm1 d1 mean sa sa sg13_hv_pmos w=10u l=4u
xm2 n1 ref sb sb sg13_hv_pmos w=10u l=4u
xrs sa sb vss rppd w=0.5u l=2500u

* nmos mirror load, n1 referred to vss so supply ramps do not drag the collectors
xm3 d1 d1 vss vss sg13_hv_nmos w=2u l=4u
xm4 n1 d1 vss vss sg13_hv_nmos w=2u l=4u

* keeps n1 within a threshold below d1, so a starved loop cannot wind up far
xmwind d1 d1 n1 vss sg13_hv_nmos w=4u l=1u

* keeps n1 within a threshold above d1, just past the cut-off of the steering stage
* Beyond that point n1 only drags the collector mean through the miller capacitor.
* Sized as xmwind: 1 uA at 0.93 V above d1 at slow_cold, while n1 rests within 0.1 V of d1.
xmcap n1 n1 d1 vss sg13_hv_nmos w=4u l=1u

* balanced while startup kicks, so the loop starts from mid range
* n1 is tied to d1 rather than to a rail, because the miller capacitor would drag the collectors with it
xmhold n1 hold d1 vss sg13_hv_nmos w=1u l=0.5u

* steering stage, up to 0.75 of the core branch current is taken from pg
* degenerated to about 8 uS, which keeps the local miller loop through the collectors slow
* The stage steers its whole tail within the swing limits of n1 at every corner. With
* twice the degeneration a mismatch sample ran out of range at 125 C on the slow corner.
xm5 nd n1 s5 vdd sg13_hv_pmos w=10u l=2u
xm6 vss d1 s6 vdd sg13_hv_pmos w=10u l=2u
xr5 s2 s5 vss rppd w=0.5u l=200u
xr6 s2 s6 vss rppd w=0.5u l=200u
xmnd nd nd vss vss sg13_hv_nmos w=2u l=4u
xmnm out nd vss vss sg13_hv_nmos w=2u l=4u

* miller capacitor to the collector mean
* Its far plate is a port of its own, so the loop bench can open the loop at the
* input gate. The capacitor spans the pg stage and MPA/MPB, so opening the loop at pg
* leaves a path from n1 back to the input and shows a false right-half-plane pole.
xcc n1 miller cap_cmim w=82u l=82u

.ends cmfb_amp
