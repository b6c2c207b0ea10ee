.subckt bgr_core vb ca cb cm pg tie tv0 tv1 tv2 tv3 vdd vss

* q1, four unit emitters at the centre of the array
xq1a ca vb ve vss npn13G2 Nx=1
xq1b ca vb ve vss npn13G2 Nx=1
xq1c ca vb ve vss npn13G2 Nx=1
xq1d ca vb ve vss npn13G2 Nx=1

* q2, sixty unit emitters around q1, 15 times q1 for a larger delta vbe per unit of mismatch
xq2_1 cb vb e2 vss npn13G2 Nx=1
xq2_2 cb vb e2 vss npn13G2 Nx=1
xq2_3 cb vb e2 vss npn13G2 Nx=1
xq2_4 cb vb e2 vss npn13G2 Nx=1
xq2_5 cb vb e2 vss npn13G2 Nx=1
xq2_6 cb vb e2 vss npn13G2 Nx=1
xq2_7 cb vb e2 vss npn13G2 Nx=1
xq2_8 cb vb e2 vss npn13G2 Nx=1
xq2_9 cb vb e2 vss npn13G2 Nx=1
xq2_10 cb vb e2 vss npn13G2 Nx=1
xq2_11 cb vb e2 vss npn13G2 Nx=1
xq2_12 cb vb e2 vss npn13G2 Nx=1
xq2_13 cb vb e2 vss npn13G2 Nx=1
xq2_14 cb vb e2 vss npn13G2 Nx=1
xq2_15 cb vb e2 vss npn13G2 Nx=1
xq2_16 cb vb e2 vss npn13G2 Nx=1
xq2_17 cb vb e2 vss npn13G2 Nx=1
xq2_18 cb vb e2 vss npn13G2 Nx=1
xq2_19 cb vb e2 vss npn13G2 Nx=1
xq2_20 cb vb e2 vss npn13G2 Nx=1
xq2_21 cb vb e2 vss npn13G2 Nx=1
xq2_22 cb vb e2 vss npn13G2 Nx=1
xq2_23 cb vb e2 vss npn13G2 Nx=1
xq2_24 cb vb e2 vss npn13G2 Nx=1
xq2_25 cb vb e2 vss npn13G2 Nx=1
xq2_26 cb vb e2 vss npn13G2 Nx=1
xq2_27 cb vb e2 vss npn13G2 Nx=1
xq2_28 cb vb e2 vss npn13G2 Nx=1
xq2_29 cb vb e2 vss npn13G2 Nx=1
xq2_30 cb vb e2 vss npn13G2 Nx=1
xq2_31 cb vb e2 vss npn13G2 Nx=1
xq2_32 cb vb e2 vss npn13G2 Nx=1
xq2_33 cb vb e2 vss npn13G2 Nx=1
xq2_34 cb vb e2 vss npn13G2 Nx=1
xq2_35 cb vb e2 vss npn13G2 Nx=1
xq2_36 cb vb e2 vss npn13G2 Nx=1
xq2_37 cb vb e2 vss npn13G2 Nx=1
xq2_38 cb vb e2 vss npn13G2 Nx=1
xq2_39 cb vb e2 vss npn13G2 Nx=1
xq2_40 cb vb e2 vss npn13G2 Nx=1
xq2_41 cb vb e2 vss npn13G2 Nx=1
xq2_42 cb vb e2 vss npn13G2 Nx=1
xq2_43 cb vb e2 vss npn13G2 Nx=1
xq2_44 cb vb e2 vss npn13G2 Nx=1
xq2_45 cb vb e2 vss npn13G2 Nx=1
xq2_46 cb vb e2 vss npn13G2 Nx=1
xq2_47 cb vb e2 vss npn13G2 Nx=1
xq2_48 cb vb e2 vss npn13G2 Nx=1
xq2_49 cb vb e2 vss npn13G2 Nx=1
xq2_50 cb vb e2 vss npn13G2 Nx=1
xq2_51 cb vb e2 vss npn13G2 Nx=1
xq2_52 cb vb e2 vss npn13G2 Nx=1
xq2_53 cb vb e2 vss npn13G2 Nx=1
xq2_54 cb vb e2 vss npn13G2 Nx=1
xq2_55 cb vb e2 vss npn13G2 Nx=1
xq2_56 cb vb e2 vss npn13G2 Nx=1
xq2_57 cb vb e2 vss npn13G2 Nx=1
xq2_58 cb vb e2 vss npn13G2 Nx=1
xq2_59 cb vb e2 vss npn13G2 Nx=1
xq2_60 cb vb e2 vss npn13G2 Nx=1

* every resistor of the ratio is a 1 by 5 um unit, 1.37 kohm, so the drawn strips match one to one

* r2, eleven units, 15.1 kohm for 4.6 uA a branch
xr2_1 e2 r2_1 vss rppd w=1u l=5u
xr2_2 r2_1 r2_2 vss rppd w=1u l=5u
xr2_3 r2_2 r2_3 vss rppd w=1u l=5u
xr2_4 r2_3 r2_4 vss rppd w=1u l=5u
xr2_5 r2_4 r2_5 vss rppd w=1u l=5u
xr2_6 r2_5 r2_6 vss rppd w=1u l=5u
xr2_7 r2_6 r2_7 vss rppd w=1u l=5u
xr2_8 r2_7 r2_8 vss rppd w=1u l=5u
xr2_9 r2_8 r2_9 vss rppd w=1u l=5u
xr2_10 r2_9 r2_10 vss rppd w=1u l=5u
xr2_11 r2_10 ve vss rppd w=1u l=5u

* r1, 25 fixed units and the trim ladder at the vss end, about 6.4 mV a step
xr1_1 ve r1_1 vss rppd w=1u l=5u
xr1_2 r1_1 r1_2 vss rppd w=1u l=5u
xr1_3 r1_2 r1_3 vss rppd w=1u l=5u
xr1_4 r1_3 r1_4 vss rppd w=1u l=5u
xr1_5 r1_4 r1_5 vss rppd w=1u l=5u
xr1_6 r1_5 r1_6 vss rppd w=1u l=5u
xr1_7 r1_6 r1_7 vss rppd w=1u l=5u
xr1_8 r1_7 r1_8 vss rppd w=1u l=5u
xr1_9 r1_8 r1_9 vss rppd w=1u l=5u
xr1_10 r1_9 r1_10 vss rppd w=1u l=5u
xr1_11 r1_10 r1_11 vss rppd w=1u l=5u
xr1_12 r1_11 r1_12 vss rppd w=1u l=5u
xr1_13 r1_12 r1_13 vss rppd w=1u l=5u
xr1_14 r1_13 r1_14 vss rppd w=1u l=5u
xr1_15 r1_14 r1_15 vss rppd w=1u l=5u
xr1_16 r1_15 r1_16 vss rppd w=1u l=5u
xr1_17 r1_16 r1_17 vss rppd w=1u l=5u
xr1_18 r1_17 r1_18 vss rppd w=1u l=5u
xr1_19 r1_18 r1_19 vss rppd w=1u l=5u
xr1_20 r1_19 r1_20 vss rppd w=1u l=5u
xr1_21 r1_20 r1_21 vss rppd w=1u l=5u
xr1_22 r1_21 r1_22 vss rppd w=1u l=5u
xr1_23 r1_22 r1_23 vss rppd w=1u l=5u
xr1_24 r1_23 r1_24 vss rppd w=1u l=5u
xr1_25 r1_24 t3 vss rppd w=1u l=5u
xr1s3a t3 s3a vss rppd w=1u l=5u
xr1s3b s3a s3b vss rppd w=1u l=5u
xr1s3c s3b s3c vss rppd w=1u l=5u
xr1s3d s3c t2 vss rppd w=1u l=5u
xr1s2a t2 s2a vss rppd w=1u l=5u
xr1s2b s2a t1 vss rppd w=1u l=5u
xr1s1 t1 t0 vss rppd w=1u l=5u
xr1s0a t0 vss vss rppd w=1u l=5u
xr1s0b t0 vss vss rppd w=1u l=5u

* trim switches, closed for a zero bit; 311 squares keep each at 9.3 ohm at slow_cold, 37 ohm for all four
xsw3 t3 tvn3 t2 vss sg13_hv_nmos w=140u l=0.45u ng=14
xsw2 t2 tvn2 t1 vss sg13_hv_nmos w=140u l=0.45u ng=14
xsw1 t1 tvn1 t0 vss sg13_hv_nmos w=140u l=0.45u ng=14
xsw0 t0 tvn0 vss vss sg13_hv_nmos w=140u l=0.45u ng=14

* switch drivers
xin3p tvn3 tv3 vdd vdd sg13_hv_pmos w=2u l=0.5u
xin3n tvn3 tv3 vss vss sg13_hv_nmos w=1u l=0.5u
xin2p tvn2 tv2 vdd vdd sg13_hv_pmos w=2u l=0.5u
xin2n tvn2 tv2 vss vss sg13_hv_nmos w=1u l=0.5u
xin1p tvn1 tv1 vdd vdd sg13_hv_pmos w=2u l=0.5u
xin1n tvn1 tv1 vss vss sg13_hv_nmos w=1u l=0.5u
xin0p tvn0 tv0 vdd vdd sg13_hv_pmos w=2u l=0.5u
xin0n tvn0 tv0 vss vss sg13_hv_nmos w=1u l=0.5u

* matched sources, ABBA of 4 um units
* About 0.3 V across each degeneration resistor divides the effect of the pair's threshold
* mismatch on the branch ratio, which the 27 C trim cannot take out over temperature.
xmpa1 ca pg sa vdd sg13_hv_pmos w=4u l=4u   $ two units a side, 32 um2 for the ratio match
xmpa2 ca pg sa vdd sg13_hv_pmos w=4u l=4u
xmpb1 cb pg sb vdd sg13_hv_pmos w=4u l=4u
xmpb2 cb pg sb vdd sg13_hv_pmos w=4u l=4u
xrsa1 vdd sa1 vss rppd w=0.5u l=57.5u      $ two straight units, 60 kohm and about 0.3 V a side
xrsa2 sa1 sa vss rppd w=0.5u l=57.5u
xrsb1 vdd sb1 vss rppd w=0.5u l=57.5u
xrsb2 sb1 sb vss rppd w=0.5u l=57.5u

* collector mean, 200 kohm a side keeps amp_main offset under 0.1 % of branch current per mV
* Every long resistor is a straight 192.5 um unit of 100 kohm.
xrma1 ca ma vss rppd w=0.5u l=192.5u
xrma2 ma cm vss rppd w=0.5u l=192.5u
xrmb1 cb mb vss rppd w=0.5u l=192.5u
xrmb2 mb cm vss rppd w=0.5u l=192.5u

* collector clamps to the emitter node, off below about 1.2 V
xmcla1 ca ca ka vss sg13_hv_nmos w=1u l=10u
xmcla2 ka ka ve vss sg13_hv_nmos w=1u l=10u
xmclb1 cb cb kb vss sg13_hv_nmos w=1u l=10u
xmclb2 kb kb ve vss sg13_hv_nmos w=1u l=10u

* collector mean to vb, 1 Mohm in ten units
* Self-heating of the dense Q1 lowers delta VBE as VCE rises, a negative conductance of
* about 26 nS at the collectors at 125 C. This load outweighs it, so the common mode
* stays stable with cmfb_amp saturated or its loop opened. A string of 40 short units
* made the cold operating point fail on some mismatch samples.
xrcm1 cm rc1 vss rppd w=0.5u l=192.5u
xrcm2 rc1 rc2 vss rppd w=0.5u l=192.5u
xrcm3 rc2 rc3 vss rppd w=0.5u l=192.5u
xrcm4 rc3 rc4 vss rppd w=0.5u l=192.5u
xrcm5 rc4 rc5 vss rppd w=0.5u l=192.5u
xrcm6 rc5 rc6 vss rppd w=0.5u l=192.5u
xrcm7 rc6 rc7 vss rppd w=0.5u l=192.5u
xrcm8 rc7 rc8 vss rppd w=0.5u l=192.5u
xrcm9 rc8 rc9 vss rppd w=0.5u l=192.5u
xrcm10 rc9 vb vss rppd w=0.5u l=192.5u

* collectors tied to vb while startup kicks and just after, so each npn13G2 is a diode and never saturates
xmpca ca tie vb vss sg13_hv_nmos w=4u l=0.5u   $ wide for a low drop at the kick current, short for little charge at release
xmpcb cb tie vb vss sg13_hv_nmos w=4u l=0.5u   $ same as xmpca

* pg follows vdd at high frequency
xcpv vdd pg cap_cmim w=10u l=10u

.ends bgr_core
