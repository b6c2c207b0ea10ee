# Design notes

Each entry records a failure met in design, its cause and the fix. Unless an entry names `signoff run signoff/bias.toml`, its figures come from `signoff sim signoff/bias.toml BENCH --corner CORNER` runs of the testbench it names, on the design of that time, or from ngspice runs of single operating points and device sweeps made from those decks.

## Common-mode loop wound up at power-up

pg overshot and the collectors ran into the clamps after start-up. While startup held pg at VDD, the cmfb_amp first stage saw the collectors far below vb and drove n1 to its rail, so the loop needed tens of microseconds to come back. An NMOS diode from d1 to n1 now keeps n1 within a threshold of d1, and the hold switch (gate on kick) ties n1 to d1 while startup is active, so the loop starts from mid range.

## Hold switch to VDD dragged the collectors

The first hold pulled n1 to VDD. The 10 pF Miller capacitor then carried that step onto the collector mean, and VCE passed 1.3 V at slow_cold. The hold now ties n1 to d1 instead of a rail, which moves n1 by a few hundred millivolts at most.

## amp_main latched with an NMOS input pair

With an NMOS input pair, amp_main had a dead zone when the collectors sat near vb at power-up and could latch with vb low. A PMOS input pair with an NMOS mirror load works with its inputs down to VSS, and the bleed PMOS into the diode side removes the dead zone.

## Common-mode loop margin not decided at pg

Opened at pg, the common-mode loop showed a right-half-plane pole, and the margin reader refused it. The Miller capacitor of cmfb_amp runs from n1 to the collector mean, so a break at pg leaves the input stage and the capacitor closed as a loop of their own. The non-inverting first stage then gives the collector mean a negative capacitance. The capacitor's far plate is now its own port (miller), and the loops testbench opens the loop at the cmfb_amp input gate, which opens that local loop too.

## Common-mode loop margin at fast_hot

Opened at the input gate, the common-mode loop at fast_hot had a negative loop gain of 95 dB below about 0.3 Hz and the expected integrator above it, so the opened loop held a right-half-plane pole and the margin reader refused it. With the npn13G2 self-heating turned off in a trial run, the loop gain at 1 mHz was +76 dB. The dense Q1 heats more than Q2, so a rise of the collectors lowers delta VBE and the core current, a negative conductance of about 26 nS at the collector common mode (worked out from the loop gains at 1 mHz with and without self-heating and with an 8 Mohm trial load) that outweighs the transistors' own output conductance. A 4 Mohm rppd from the collector mean to vb (1 Mohm since the corner repairs) outweighs it, and the loop gain at 1 mHz was +54 dB at fast_hot. In `signoff run signoff/bias.toml` of that design the loop had 75.6 degrees at every corner.

## Operating point of the test mux

The operating point of the whole circuit failed, or landed on a half-switched mux, because the break-before-make latch of tmux has two stable states. The testbenches set nodesets on the mux nodes from the test mode they apply.

## Floating pad at 125 C

With ATEST floating in normal mode, the operating point at 125 C failed, because the pad potential is set by pA leakage of the pad diodes. In normal mode the tester holds the pad at 0 V, which is also its usual state on the production tester.

## Preset current set too low, then too high

The pg preset mirror was first sized for 0.72 of the core current, so the collectors ran low at start-up and settling took over 40 us at slow_cold. At 0.9, two of ten mismatch samples at slow_cold reached a VCE of 1.83 V during power-up, and at ff and -40 C the preset alone carried 0.99 of the core current. cmfb_amp can only add to the preset, so once its steering stage was cut off, n1 kept rising and dragged the collector mean up through the Miller capacitor. The preset was set to 0.8 of the core branch current (0.76 since the corner repairs), and an NMOS diode keeps n1 within a threshold above d1. In `signoff run signoff/bias.toml` of that design (10 samples a corner) the largest VCE at power-up was 0.90 V at slow_cold, and settling took at most 20.8 us.

## Copy switch edges moved IOUT and stalled the simulator

Entering the copy mode with ATEST forced to 0 V, the fast edges of the copy switch and of copy_en coupled about 0.15 pC into the sink gate line. IOUT moved by 25 % for a few nanoseconds, and ngspice stalled at a 1e-18 s timestep in the pad's secondary-protection diodes. Both drivers are now weak, for edges of about 20 ns. The IOUT disturbance fell to 5 % and the events testbench runs through.

## Hard step of the tester source

The events testbench first switched the tester from 0 V to VDD in one time step, and then in 10 ns. At fast_hot ngspice stopped with a timestep too small in Q1, and with the 10 ns edge it stalled in the pad's protection devices. The tester's forcing unit now ramps in 1 us, which is how a parametric unit moves a pin. After the n1 limit was resized, the 1 us ramp from a 1 ohm source stalled again in the first 0.1 us of the ramp, with every node of the core settled. The forcing path in this testbench is now 100 ohm, for the unit and its cable. The events testbench then ran through at every corner (signoff sim), until the TRIM_V switches were widened and its fast_hot run stopped in its power-up (next entry but one).

## Temperature sweeps lost the core

A first `dc temp` sweep jumped to the zero-current state of the Brokaw core between points, so every temperature was made its own operating point. In normal mode at slow_cold, a fresh operating point then failed between 20 and 35 C (gmin and source stepping both failed in Q1), although it converged below and above that range. The tc and iout testbenches now sweep from -40 to 125 C in 5 C steps, each point starting from the last, and check every point for the core's operating point, so a lost core fails the run. The sweep held the core at all three corners.

## Timestep too small in a saturated npn13G2

With the collector-mean resistor added, power-up runs at fast_hot stopped near 12.7 us on a timestep of 2.5e-20 s in Q1, while the kick raised vb with both npn13G2 saturated (collectors near 0.1 V, MPA and MPB still off). Which run stopped changed with small changes of the circuit or of the simulator options, so options only moved the failure. The cause was the saturation itself. Two NMOS switches in bgr_core (gate on tie) now tie each collector to vb while startup kicks and for about a microsecond after, so each npn13G2 is a diode during the kick. The delay lets MPA and MPB come on from the preset before the collectors are released. The startup and events testbenches print the largest base-collector forward voltage beside the largest VCE. At tt, slow_cold and fast_hot with nominal devices the startup testbench gives a VCE of 0.67, 0.76 and 0.54 V and a base-collector voltage of 0.17, 0.12 and 0.21 V, and the events testbench runs through at every corner.

## Swing limit on n1 too weak

The first limit above d1 was a 0.5 um by 10 um NMOS diode, which takes only 10 nA at 0.9 V above d1 at slow_cold (hand figure of the review), so n1 could still drag the collector mean well past 1.5 V of VCE before it held. It is now 4 um by 1 um, as the limit below d1, and takes 1 uA at 0.93 V above d1 at slow_cold (dc sweep of the device). n1 rests 0.05 to 0.08 V above d1 at the three corners, where the limit leaks 0.6 pA at fast_hot.

## TRIM_V switches over 50 ohm

The four TRIM_V switches were sized at 100 um for about 10 ohm each at slow_cold. An operating point of one switch at ss and -40 C with its gate at 2.7 V gave 13 ohm, so code 0000 put 52 ohm in R1's current path, over the 50 ohm that the plan allows. The switches are now 140 um wide, 9.3 ohm each and 37 ohm in all.

## Collector tie released too fast

The first tie switched off in about 30 ns. The switch charge and the amp_main output stage, which had been balanced against the tied collectors, threw vb by 85 mV, and ngspice stopped in Q1. The second inverter of the tie delay is now current-starved from the bias line (0.5 uA), so the tie lets go over about 200 ns and the Brokaw loop follows. The delay capacitor is 0.46 pF, so that the tie still holds for at least 1 us at fast_hot, where the preset current is largest.

## amp_main output stage cut off during the tie

amp_main's output stage was first cut off by series switches while startup held the collectors. Their inner nodes sat at the rails, and the release threw vb by 0.2 V. The hold switch now parks n1 at the mirror diode d2, so the output NMOS sinks exactly what its PMOS source gives and the stage adds nothing to vb until it is released from balance.

## Collectors lifted by a 100 ns supply ramp

With a 100 ns supply ramp, Q1's collector reached about 1.46 V above its emitter at tt while vb was still low. The input pairs of amp_main and cmfb_amp had their wells on VDD, and the gate-to-well capacitance coupled the ramp straight into the collectors. Each input device now has its well on its own source (amp_main's pair on the tail), and the 100 ns ramp gives a VCE of at most 0.67 V at tt with nominal devices.

## vref pulled down when the test path closed

With the 1 Mohm isolator on the pad side of the VREF switch, closing the path with the pad at VDD pulled vref down by 0.2 V within a nanosecond, because the switch's pad-side node was charged to the pad and shared its charge with vref. The isolator is now on the vref side, so the switch charge and the pad reach vref only through 1 Mohm.

## Pad protection held the events run in tiny steps

After the tie was added, the events testbench at tt and fast_hot crawled in steps of 1e-17 s whenever ATEST passed 0.1 V, with the core settled. The steps sat in the antenna diode of the pad's secondary protection. The testbench sets a charge tolerance of 1 pC, which lets the steps grow (0.1 pC still stalled at tt on entering test mode), and keeps the 20 ns step limit of its tran line.

## Untrimmed VREF spread too wide for TRIM_V

With four Q1 and 32 Q2 emitters and ratio resistors of unequal strips, the TRIM_V search picked codes 3 to 14 over 40 mismatch samples (sigma about 2 codes). Q2 is now 60 unit emitters against Q1's 4, a ratio of 15, which raises delta VBE for the same emitter mismatch, and every resistor of the R1/R2 ratio is one 1 um by 5 um rppd unit, so R1 and R2 match strip for strip. The LSB is about 6.4 mV. In a 40-sample tc run (seed 7, schematics) the searched codes had a mean and sigma of 7.25 and 1.28 at tt, 6.38 and 1.35 at slow_cold and 7.5 and 1.3 at fast_hot.

## Common-mode loop out of range at 125 C

One mismatch sample lost the core at the hot end of the tc and iout sweeps, with cmfb_amp's first stage at its swing limit and the collector mean 155 mV off VREF at 125 C. The steering stage could take at most 0.45 of the core branch current from pg, and the preset left too little room. The steering tail is now 3.5 uA with half the degeneration, and the preset is 0.76 of the branch current, so the loop spans 0.76 to 1.5 of the branch current. The tc testbench prints the largest offset of the collector mean over its sweep (cm_offset_max_mv), at most 29 mV in the 40-sample run above.

## Operating points of the long resistor strings

When the 4 Mohm collector-mean load was first split into 40 short units, the cold operating point failed on some mismatch samples, with the inner nodes of the strings free. The load is now 1 Mohm in ten 192.5 um units, which still outweighs the self-heating conductance, and dut.sp sets nodesets on every inner node of the core's strings from the middle trim code. The layout labels those nets, so the same hints reach the extracted core.

## TRIM_I centre and step

The converter's range ran from about -12 % to +19 %, so at ff with bcs passives the nominal code sat at the bottom. A scratch copy of the func testbench that printed the copy current at 27 C for all 16 codes (signoff sim at the three corners, nominal devices, extracted core, not kept) puts the ideal code at 1.8 at fast_hot, 8.4 at tt and 14.0 at slow_cold with the main part of rI at 4 x 93.2 um, and the largest step at 1.93 % (slow_cold, codes 14 to 15). The main part is now 4 x 92.5 um, which moves every ideal code down by 0.37, to about 1.4, 8.1 and 13.6, with 1.4 codes to each end. Each trim unit is 7.4 um, so the step stays under 2 %. rppd, the converter's MOS and the core's VREF spread the untrimmed current by about 22 % between fast_hot and slow_cold, while 15 steps of under 2 % span about 28 %, so no range of that step keeps every corner's nominal code between 4 and 11. The step was kept under 2 %.

## 10 ms supply ramp stops the solver

A power-up with a 10 ms supply ramp stops with a timestep too small in a Q1 unit at tt (3.8 ms, 1.25 V of supply) and at slow_cold (6.9 ms, 1.86 V), while VCE is still under 0.14 V. At fast_hot it runs through. A supply qualifier that held the kick until the supply was up was tried and not kept. The cause is not found, and the two runs are listed in signoff/pending and in the records.

Copies of the two stopped decks (the records' startup runs at tramp = 10 ms, nominal devices, run in ngspice with every node saved, not kept) narrow it down. At tt the kick's 5 uA source lifts vb from 0.08 V to 0.5 V within about 10 us once the supply reaches 1.25 V, and ngspice reports a NaN in the self-heating node of a Q1 unit just before the stop. With the npn13G2 self-heating turned off, the same deck runs through. After the kick, Q1 and Q2 then sit in saturation (vb 0.9 V, collectors 0.31 V, a base-collector forward voltage of up to 0.6 V) until the supply reaches 1.6 V, where the sources have the headroom to lift the collectors, and VREF settles at 1.049 V. A copy that kept the collector tie closed while pg stayed under an NMOS threshold still stopped at 1.26 V of supply, with the tie closed. At slow_cold the stop comes earlier in the start, as the bias block turns on at 1.86 V of supply (its PMOS gates fall by 0.15 V in the last 0.1 ms) and before the kick has lifted vb (still near 0.1 V), and that deck also stops with the self-heating turned off. Both stops lie below 1.9 V of supply, where the core carries picoamperes and VCE stays under 0.14 V, and neither shows a cause in the circuit that a change was found to remove.

## Kick released too fast

On the extracted core, three of 30 power-ups at fast_hot and one at tt stopped on a timestep of 2.5e-20 s in the npn13G2 array, at the instant the kick inverter switched (kick near 1.6 V), with the collectors tied and the base-collector voltage near zero. The inverter released pg and the vb injection within one 20 ns step. kickb now carries about 1 pF of cap_cmim, so it rises in about 60 ns, and the same samples run through. A weaker or starved pull-up did the same for the power-ups, but it changed the DC path of the startup block, and the fresh -40 C operating points of tc and iout then failed on most samples at fast_hot. The capacitor leaves every operating point as it was.

## Simulator options after the tie

With the saturation removed, gear integration and a relative tolerance of 1e-4 ran the nominal runs through. The extracted core and the mismatch samples then found numerical stops with the circuit at rest, none of them a circuit failure:

- A tc operating point at fast_hot (seed 7, sample 29) met a singular matrix at the inner nodes of the collector-mean string. A shunt of 1e11 ohm at every node cured it but stopped the events run at tt on a test-mode edge, and 1e13 ohm cures it without that.
- The events run at tt stopped on the 10 ns edge of TEST_EN or TEST_SEL, with every node of the core at rest to within a millivolt, and ngspice named a Q1 unit. Which edge stopped moved with unrelated changes (the rI length, the shunt). An absolute current tolerance of 100 pA, instead of 1 pA, runs every edge through.

Most singular-matrix warnings of the extracted core name inner nodes of the 36 dummy npn13G2, whose terminals all sit on vss, so their junctions carry no bias. A junction gmin of 10 pS converged one failing iout operating point, but it was tried in the same run as the starved pull-up above, and it is not kept. The configuration keeps gear, a relative tolerance of 1e-4, noopiter, a charge tolerance of 1 pC (for the pad's antenna diode), an absolute current tolerance of 100 pA and a 1e13 ohm shunt, each with its reason beside it. A current error of 100 pA is under 0.001 % of an output current, and 0.1 mV of the VREF reading through the 1 Mohm isolator, against a TRIM_V step of 6.4 mV.

## Model fit of the supply term

The first model bench stepped the supply inside the temperature sweep (a nested dc sweep, 2.7 to 3.6 V at each temperature). Each return from 3.6 V to 2.7 V at the next temperature restarted the operating point with gmin stepping, and the run at tt had not finished after 11 minutes. The supply term now comes from a second temperature sweep of the closed reference at the far end of the 2.7 to 3.6 V range. Fitted in one least-squares step with the other terms, that term also took up the part of VREF that is not linear in the TRIM_V code, because only code 8 ran at two supplies, and came out three times too large. L is now the mean difference of the two code-8 sweeps, and the other terms are fitted at the corner's supply alone.

## Model fit with integer codes

The first fit gave a TRIM_V step of 4.6 mV against the 6.5 mV that the sweeps show, and the model missed the transistors by 1.3 % at tt. The trim codes entered the normal equations as Tcl integers, so dividing them by the column scale truncated 8/15 to 0. The fitting step now converts every regressor to a double, and tests/measure/model.tcl fits integer codes to a known answer.

## Output compliance

With both trims searched at 27 C, each output swept from 0.5 V to VDD at the corner's temperature moves by up to 3.4 % at tt, 2.2 % at slow_cold and 4.4 % at fast_hot from its 0.5 V current, and all four stay within 1 % only up to 1.37 V, 1.25 V and 1.61 V (`tclsh scripts/records.tcl figures`, nominal devices, extracted core). The single 9 um sink has too little output resistance for 1 % over 3 V. A cascode fits at 0.5 V (the design review's sweep at slow_cold leaves 0.34 V on the sink and 0.16 V on a 72 um by 1 um cascode) but needs a bias line of its own between 1.1 and 1.3 V and a matching cascode on the copy leg. The sinks were kept as they are, and the datasheet gives 0.5 V to 1.2 V as the range within 1 % (other processes at -40 C reach 1 % from 1.216 V) and the deviation up to VDD.

## Unbonded test pad

ATEST may be left unconnected in the field, while every testbench held it at 0 V in normal mode. With nothing on the pad, the power-up of the idd testbench at fast_hot made no progress past 0.50 us of the supply ramp (0.18 V of supply). ngspice gave no message, and its time step stayed near 1e-16 s while every node moved smoothly. The pad and atest are set only by the leakage of the pad's clamps and diodes, about 50 nA at tt and 1.65 V of supply, and the pad had floated to 0.1 V. In copies of the stopped deck, 1 pF on the pad ran through, and so did the run without the pad's PMOS clamp, while 10 Mohm on atest did not.

Each partial cure moved the stop at tt, where the unchanged circuit ran through. A 0.5 um by 20 um pull-down on atest stopped at 0.44 us, 1 pF on atest at 1.70 us (0.56 V of supply, atest again near 0.08 V), and an inverter on TEST_EN with nothing on atest at 0.44 us. Turning off the npn13G2 self-heating, ideal resistors in place of the pad's rppd and a hold on the copy node changed nothing there, while a trial 100 kohm from atest to vss ran through every one of them. tmux now takes atest to vss in normal mode through 100 kohm of rppd and an NMOS switched from TEST_EN, and 1 pF of cap_cmim carries atest below the threshold of that NMOS, where the hold alone still stopped at tt (0.47 us). The hold is on atest rather than on vi, because vi follows vref in every mode and a hold there would draw 1 uA from vref through the isolator. Dc runs of the path alone give:

| hold path | tt | slow_cold | fast_hot |
|---|---|---|---|
| resistance in normal mode | 99 kohm | 108 kohm | 91 kohm |
| current from a pad forced to VDD in normal mode | 33 uA | 25 uA | 40 uA |
| leakage in test mode, 1.04 V across the path | 41 fA | 1.1 fA | 72 pA |

With a logic-size inverter, the events testbench at tt stopped at 260 us, on the TEST_EN edge with the tester forcing ATEST to VDD, on a timestep too small in a Q1 unit. The inverter is now weak (0.5 um by 4 um and by 8 um), so the hold lets go of a forced pad more slowly (its current falls below 1 uA 9 to 10 ns after the edge, in the design review's runs), and every edge runs through at all three corners (`signoff sim signoff/bias.toml events --corner tt,slow_cold,fast_hot`, 0.75, 0.85 and 0.61 V of VCE). A still weaker inverter (10 um and 20 um) stopped the same run at 160 us instead, on the edge with ATEST at 0 V, where the hold carries no current. This is the stop described under "Simulator options after the tie", moved off the sign-off runs rather than cured.

The fixture's atest_open parameter takes the tester off the pad in normal mode, and project rows run func, idd and startup that way at every corner with nominal devices. The trim searches of func keep the tester on the pad. With the pad open, `signoff sim signoff/bias.toml func idd startup --corner CORNER` gives:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| largest output error, func | 0.11 % | 1.05 % | 0.57 % |
| supply current, idd | 58.8 uA | 45.8 uA | 78.6 uA |
| settling, startup | 9.85 us | 19.96 us | 6.43 us |
| largest VCE, startup | 0.67 V | 0.76 V | 0.54 V |

func and idd give the same figures with the pad held, and so does startup at tt. The pad testbench at tt (0.68 %, 20 samples) and the loops testbench at tt give the figures of the last sign-off run, except the overshoot of the collector mean after its 1 mV step, 0.0001 % against 0.0003 %.

## Model trim search at slow_cold

On a copy of the design with rI half a TRIM_I step longer, the model bench at slow_cold stopped with "Transient op started" in its whole-circuit run: after the TRIM_V search, the TRIM_I search began with a fresh operating point at 27 C, which failed through gmin and source stepping. This is the fresh-operating-point failure between 20 and 35 C at slow_cold that the temperature sweeps already avoid. Each search is now one nested sweep, the 16 codes at each of -40, -23.25, -6.5, 10.25 and 27 C, so that 27 C is reached by continuation from -40 C, and the codes are read from its last 16 points. The same copy then runs at all three corners, and the design gives the codes of the func testbench at every corner.

## Kit pad in the drawn-block configurations

signoff/bgr_core.toml and signoff/amp_main.toml stayed open on the kit's analog pad. A configuration of kind analog simulates every kit cell from a layout, and the pad's own layout failed LVS against the kit's schematic, because its vss and iovss both tap the substrate and extract as one net, while the schematic has two ports. No run of psr or pm_brokaw could start there. The testbenches now load ATEST with atest_pad, the kit's pad with vss and iovss on one port, as this chip has one ground. layout/pad.tcl places the kit's own pad layout and labels that port on the three iovss pieces and the vss rail. Its extraction holds the clamps, antenna diodes and rppd of the kit's schematic, and both configurations end in SIGNOFF PASS (`signoff run` of each, psr -82.8 dB and pm_brokaw 69.2 degrees at fast_hot). signoff/bias.toml and the records still simulate the pad from the kit's schematic, with both grounds at 0 V as before.

## Cold operating point with the pad hold

In the records' mismatch run (50 samples a corner, seed 1729), one tc sample at tt (sample 47) found no operating point at -40 C in normal mode, through gmin stepping, source stepping and the transient operating point. benches/dut.sp gave hints for every logic node of tmux except the two of the pad hold (enb and hold), and with those hints a copy of that sample's deck runs through. The tc testbench at tt then gave the same figures as before (`signoff sim signoff/bias.toml tc --corner tt`, 15.3 ppm/C worst). The records run with the hints lost two other tc samples in the same way (tt 17290015 and fast_hot 17290038), and copies of those two decks run through without the hints, with a junction gmin of 10 pS, or without noopiter. The fresh -40 C operating point of the extracted core with mismatch is fragile, and a change of the hints moves the failures to other samples. The hints are kept, because they match the mode of every testbench. A gmin of 1e-11 in the configuration stopped the events run at tt on a test-mode edge and was not kept, and noopiter stays for the cold operating points that it cured. The two samples are listed in signoff/pending.

## Test-mode edges in the crossings

Before the copy path became one transmission gate, the crossings stopped the events testbench at ff, -40 C and 2.7 V at 260 us, on the TEST_EN edge with the tester forcing ATEST to VDD, on a step of 2.5e-20 s in a Q1 unit. Every node of the core was at rest, and ngspice reported a NaN in the npn13G2 self-heating just before the stop. Copies of that deck ran through with a truncation-error tolerance of 1 instead of 7 (4 % more time), with a relative tolerance of 1e-5, or with the self-heating turned off. With trtol=1 in the events testbench, the run at tt stopped at 200 us instead, on a TEST_SEL edge, so the option was not kept. After the pad-hold hints above, ff at -40 C and 2.7 V ran through (VCE 0.83 V), and the run at ff with wcs passives, -40 C and 2.7 V stopped in the same way at 300 us, on a TEST_SEL edge. A copy of that last deck without the 36 dummy npn13G2 stopped at 260 us instead. These stops move between corners and edges with changes that leave every operating point as it was.

With one transmission gate in the copy path, ff with wcs passives, -40 C and 2.7 V runs through (VCE 0.84 V), and two other crossings stop. At ss, 125 C and 2.7 V the run stops at 200.08 us, as the VREF path closes on the copy-to-VREF edge with ATEST at 0 V, after a NaN in the npn13G2 self-heating, and a copy with the self-heating turned off runs through (VCE 0.64 V). At ff, -40 C and 2.7 V it stops 5 ns into the TEST_SEL edge at 300 us, with ATEST at VDD. A copy with the self-heating turned off stops at the same instant and names the node test_en instead of a Q1 unit, and with every node saved it shows only the first select buffer of tmux switching at that instant. A copy whose PMOS gate driver matches the gc driver (1 um by 4 um and 0.5 um by 4 um) ran ss at 125 C and 2.7 V through, but stopped ff at -40 C at 2.7 V and at 3.6 V and the tt corner of the sign-off on test-mode edges, so it was not kept. Both stops are listed in signoff/pending.

## Copy behind the outputs near VDD

The pad testbench first forced the pad and held the outputs at 0.5 V only, so the row was never measured at another terminal voltage. With both swept together from 0.5 V to VDD in copy mode after both trims, the copy fell behind the outputs by 1.67 to 2.37 % at tt, 2.59 to 3.19 % at fast_hot and 0.78 to 1.54 % at slow_cold (20 samples a corner), and by 3.21 % at ss, 3.6 V and -40 C (crossings, nominal devices), each worst at VDD. The copy reached ATEST through two NMOS switches with their gates at VDD, one in sinks (gate copy_en) and the copy switch of tmux. Neither passes a voltage within a body-affected threshold of VDD, so the copy sink's drain stopped near 2.4 V at tt while each output's drain followed its pin, and the single-device sinks gain about 3 %/V of drain voltage.

A PMOS beside each of the two switches, its gate from a weak inverter of the NMOS gate, met the row (0.74 % at most over 60 samples), but the node between the two transmission gates then floated on junction leakage in normal mode, about 0.5 V at -40 C. The tc testbench's temperature sweep lost its operating point at -35 C on tt sample 20 (`signoff run signoff/bias.toml`), and a copy of that run converged again with either PMOS removed. The sink's own switch and its enable (copy_en) were therefore removed, so the copy sink's drain is the copy port, held at VSS by the sink while the pad switch is open, and the copy switch of tmux is a single transmission gate (NMOS 10 um by 0.5 um, PMOS 10 um by 0.4 um). With the PMOS gate driven from gc through a weak inverter, the events testbench stopped at tt at 260 us on the TEST_EN edge with ATEST forced to VDD, on a timestep too small in a Q1 unit, and ran through with the npn13G2 self-heating turned off. Driving the PMOS gate from gc0 instead, with the same weak inverter, runs every edge through at all three corners, and both gates of the path now move together, which lengthens the break-before-make gap. A copy of the stopped deck also ran through with a logic-size inverter or a 4 um PMOS, and stopped at 160 us with a 10 ns maximum step. In `signoff run signoff/bias.toml` of the final circuit, the pad row gives 0.16 to 0.75 % from 0.5 V to VDD and the break-before-make gap is at least 31.2 ns.

A review of the change against the specification and the plan, with tmux and sinks simulated alone, found the drop across the transmission gate above the 20 mV that the change had budgeted. It reaches 29 to 31 mV at ss and 2.7 V (about 1.45 kohm near 1.7 V on the pad, where neither device is fully on), which moves the copy by 0.02 %. The budget is 35 mV and the sizes were kept. The review also measured 0.17 mV of error that the open copy path adds to the VREF reading at fast_hot, and a gate-line kick of 21 mV instead of 17 mV when the copy path closes with ATEST at VDD.

The first swept pad testbench forced the pad from the outputs' hold line through a second path (a 0 V source and a resistor that was 1e15 ohm until the sweep), beside the tester's own forcing source. With the two transmission gates, tt sample 7 found no operating point at the first point of its sweep, at 0.5 V, while a single operating point there converged. With one transmission gate, the schematic run lost the first operating point of the TRIM_I search on tt sample 1, which converged with the second path deleted. The tester's forcing source now sits on the hold line itself, so the testbench has no element that the other testbenches lack, and every sample of the extracted and the schematic runs gives its figure.
