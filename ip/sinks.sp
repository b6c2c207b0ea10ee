.subckt sinks iref iout0 iout1 iout2 iout3 copy vdd vss

* reference diode, one unit
xm0 iref iref vss vss sg13_hv_nmos w=36u l=9u   $ unit, 10 ua near 0.25 v overdrive

* outputs, two units each
xm0a iout0 iref vss vss sg13_hv_nmos w=36u l=9u  $ 648 um2 a sink for copy matching
xm0b iout0 iref vss vss sg13_hv_nmos w=36u l=9u
xm1a iout1 iref vss vss sg13_hv_nmos w=36u l=9u
xm1b iout1 iref vss vss sg13_hv_nmos w=36u l=9u
xm2a iout2 iref vss vss sg13_hv_nmos w=36u l=9u
xm2b iout2 iref vss vss sg13_hv_nmos w=36u l=9u
xm3a iout3 iref vss vss sg13_hv_nmos w=36u l=9u
xm3b iout3 iref vss vss sg13_hv_nmos w=36u l=9u

* test copy
* The drain is the copy port, so with the pad switch open the sink holds copy at vss
* and carries no current.
xmca copy iref vss vss sg13_hv_nmos w=36u l=9u  $ same as an output
xmcb copy iref vss vss sg13_hv_nmos w=36u l=9u

.ends sinks
