.subckt tmux vref copy atest test_en test_sel vdd vss

* select buffers
xp1 selb test_sel vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xn1 selb test_sel vss vss sg13_hv_nmos w=1u l=0.45u ; logic size
xp2 sel selb vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xn2 sel selb vss vss sg13_hv_nmos w=1u l=0.45u ; logic size

* path requests, active low
xp3 vreqb test_en vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xp4 vreqb selb vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xn3 vreqb test_en vn1 vss sg13_hv_nmos w=2u l=0.45u ; 2x for series pair
xn4 vn1 selb vss vss sg13_hv_nmos w=2u l=0.45u ; 2x for series pair
xp5 creqb test_en vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xp6 creqb sel vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xn5 creqb test_en cn1 vss sg13_hv_nmos w=2u l=0.45u ; 2x for series pair
xn6 cn1 sel vss vss sg13_hv_nmos w=2u l=0.45u ; 2x for series pair

* break-before-make
* A path may close only after the delayed gate of the other path is low,
* so the delay lines below set the gap between the two switches.
xp7 vp1 vreqb vdd vdd sg13_hv_pmos w=4u l=0.4u ; 2x for series pair
xp8 gv0 cdly vp1 vdd sg13_hv_pmos w=4u l=0.4u ; 2x for series pair
xn7 gv0 vreqb vss vss sg13_hv_nmos w=1u l=0.45u ; logic size
xn8 gv0 cdly vss vss sg13_hv_nmos w=1u l=0.45u ; logic size
xp9 cp1 creqb vdd vdd sg13_hv_pmos w=4u l=0.4u ; 2x for series pair
xp10 gc0 vdly cp1 vdd sg13_hv_pmos w=4u l=0.4u ; 2x for series pair
xn9 gc0 creqb vss vss sg13_hv_nmos w=1u l=0.45u ; logic size
xn10 gc0 vdly vss vss sg13_hv_nmos w=1u l=0.45u ; logic size

* switch drivers
xp11 gvb gv0 vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xn11 gvb gv0 vss vss sg13_hv_nmos w=1u l=0.45u ; logic size
xp12 gv gvb vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xn12 gv gvb vss vss sg13_hv_nmos w=1u l=0.45u ; logic size
xp13 gcb gc0 vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xn13 gcb gc0 vss vss sg13_hv_nmos w=1u l=0.45u ; logic size
* The copy switch is driven slowly, about 20 ns an edge, because a fast edge
* kicks charge into the sinks' gate line and moved IOUT by 25 % for a few ns
* (and stalled the simulator in the pad's diodes).
xp14 gc gcb vdd vdd sg13_hv_pmos w=1u l=4u ; weak, slow copy switch edge
xn14 gc gcb vss vss sg13_hv_nmos w=0.5u l=4u ; weak, slow copy switch edge

* delay lines, about 35 ns
xp16 vd1 gv vdd vdd sg13_hv_pmos w=0.5u l=10u ; weak, slow rise
xn16 vd1 gv vss vss sg13_hv_nmos w=0.5u l=20u ; weak, slow fall
xc1 vd1 vss cap_cmim w=6u l=6u ; 54 ff load
xp17 vdly vd1 vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xn17 vdly vd1 vss vss sg13_hv_nmos w=1u l=0.45u ; logic size
xp18 cd1 gc vdd vdd sg13_hv_pmos w=0.5u l=10u ; weak, slow rise
xn18 cd1 gc vss vss sg13_hv_nmos w=0.5u l=20u ; weak, slow fall
xc2 cd1 vss cap_cmim w=6u l=6u ; 54 ff load
xp19 cdly cd1 vdd vdd sg13_hv_pmos w=2u l=0.4u ; logic size
xn19 cdly cd1 vss vss sg13_hv_nmos w=1u l=0.45u ; logic size

* vref path
* The isolator is 1 Mohm so that a tester left at 0 V or at vdd draws under
* 3 uA from vref, which its amplifier can source and sink. It sits on the vref side
* of the switch, so the switch's own charge and the precharge of its pad-side node
* reach vref only through the isolator. With the isolator on the pad side, closing
* the path with the pad at vdd pulled vref down by 0.2 V within a nanosecond.
xr1 vref vi vss rppd w=0.5u l=120u b=15 ; isolator, 1 mohm
xn20 atest gv vi vss sg13_hv_nmos w=1u l=0.45u ; small, ron is negligible here
xp20 atest gvb vi vdd sg13_hv_pmos w=1u l=0.4u ; small, ron is negligible here

* copy path
* A transmission gate, because an NMOS alone stops a body-affected threshold below vdd,
* where the copy sink would see a lower drain voltage than an output at the same pin voltage.
xn21 atest gc copy vss sg13_hv_nmos w=10u l=0.5u ; 180 ohm at 20 uA
xp22 atest gcp copy vdd sg13_hv_pmos w=10u l=0.4u ; carries the path where xn21 runs out of gate drive, gate drop under 35 mv at 20 ua
xp23 gcp gc0 vdd vdd sg13_hv_pmos w=0.5u l=4u ; weak, slow edge as gc
xn24 gcp gc0 vss vss sg13_hv_nmos w=0.5u l=8u ; weak, slow edge as gc

* pad hold in normal mode
* With nothing on the pad, atest is set only by the leakage of the pad's clamps, tens of
* nA, and power-ups stalled in the solver. The hold takes atest to vss once the supply
* passes a threshold, and the capacitor carries it below that, where the hold alone still
* stalled. Both are on atest rather than vi, which follows vref.
xp21 enb test_en vdd vdd sg13_hv_pmos w=0.5u l=4u ; weak, a logic-size inverter stopped the events run at tt
xn22 enb test_en vss vss sg13_hv_nmos w=0.5u l=8u ; weak, as xp21
xr2 atest hold vss rppd w=0.5u l=96u b=1 ; 100 kohm, under 40 ua if the pad is forced in normal mode
xn23 hold enb vss vss sg13_hv_nmos w=2u l=0.5u ; on near threshold, so the resistor sets the hold
xc3 atest vss cap_cmim w=26u l=26u ; 1 pf, small beside the tester's 50 pf
.ends
