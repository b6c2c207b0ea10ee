.subckt startup pg vb kick tie bias vdd vss

* preset, 0.76 of the core branch current through a replica of mpa
* The bias current and the core current track only to about 10 % over process and
* temperature, and cmfb_amp can only add to the preset, so the preset stays well below one.
xmbn bias bias vss vss sg13_hv_nmos w=8u l=8u   $ 64 um2, the pair's mismatch is the preset's largest error
xmpre pg bias vss vss sg13_hv_nmos w=7u l=8u    $ 3.5 uA against 4.6 uA in each core branch
xmrep pg pg srep vdd sg13_hv_pmos w=8u l=4u
xrrep vdd srep vss rppd w=0.5u l=115u

* vb sense, 0.1 uA pull-up and a cap to vdd so kick starts high
xmsen kick vb vss vss sg13_hv_nmos w=4u l=1u
xmpu kick pin vdd vdd sg13_hv_pmos w=0.5u l=10u
xckick vdd kick cap_cmim w=20u l=20u

* kick inverter
* About 1 pF on kickb lets the kick go of pg and vb in about 60 ns. A release of a few
* ns stopped the solver in the npn13G2 array on some mismatch samples of the
* extracted core.
xminp kickb kick vdd vdd sg13_hv_pmos w=1u l=1u
xminn kickb kick vss vss sg13_hv_nmos w=1u l=1u
xckb kickb vss cap_cmim w=25u l=25u

* collector tie, released about a microsecond after the kick
* The sources need a few hundred ns to come on from the preset, and collectors released
* with them still off fell into saturation under the kicked vb. The delay node is
* squared up by an inverter. The second stage lets the tie fall slowly, so the switch
* charge and the amp_main output stage reach vb over a few hundred ns, where the Brokaw
* loop takes them up. A 30 ns fall threw vb by 85 mV and stopped the solver in Q1.
xmtp tdly kickb vdd vdd sg13_hv_pmos w=1u l=0.5u  $ logic size, recharges tdly while kicked
xmtn tdly kickb ntd vss sg13_hv_nmos w=1u l=1u    $ switch only, xmtd sets the current
xmtd ntd bias vss vss sg13_hv_nmos w=1u l=8u   $ 0.5 uA from the 4 uA diode
xctie tdly vss cap_cmim w=17.5u l=17.5u         $ 0.46 pF, at least 1 us to the inverter threshold at fast_hot
xmt1p tieb tdly vdd vdd sg13_hv_pmos w=1u l=1u   $ logic size
xmt1n tieb tdly vss vss sg13_hv_nmos w=1u l=1u   $ logic size
xmt2p tie tieb vdd vdd sg13_hv_pmos w=2u l=0.5u  $ strong, the tie closes at once
xmt2n tie tieb nt2 vss sg13_hv_nmos w=1u l=0.5u  $ switch only, xmt2d sets the fall
xmt2d nt2 bias vss vss sg13_hv_nmos w=1u l=8u  $ 0.5 uA, the tie lets go over about 200 ns

* hold pg at vdd while kicked
xmhold pg kickb vdd vdd sg13_hv_pmos w=4u l=0.5u

* inject 5 uA into vb while kicked
xmpin pin pin vdd vdd sg13_hv_pmos w=1u l=4u
xmnin pin bias vss vss sg13_hv_nmos w=0.5u l=4u
xmsrc isrc pin vdd vdd sg13_hv_pmos w=10u l=4u
xmsw vb kickb isrc vdd sg13_hv_pmos w=2u l=0.5u

.ends startup
