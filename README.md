# punto-bias

punto-bias is the bias reference of an optical-link transceiver on IHP SG13G2. A Brokaw bandgap gives VREF, and a voltage-to-current converter turns VREF into four 20 uA NMOS current sinks for the laser driver and the TIA. A slow common-mode loop around the Brokaw core holds the mean of the two collector nodes at the base voltage by driving the matched PMOS sources, so supply steps do not reach the main amplifier's inputs and each npn13G2 keeps its VCE near one VBE. In test mode one analog pad carries VREF or a 1:1 copy of the output current to the production tester. Two 4-bit trims, both set at 27 C, adjust VREF and then the output current.

The circuit runs from one supply of 2.7 to 3.6 V on sg13_hv MOS, npn13G2, rppd and cap_cmim. Every block is a SPICE subcircuit under ip/, and the testbenches under benches/ are plain ngspice decks. bgr_core and amp_main are drawn by layout/core.tcl, and every simulation of the sign-off runs them from their extracted layouts.

```
                  VDD
                   |
     +-------------+-------------+          +----------+
     | bgr_core                  |<--- pg --| cmfb_amp |<--- cm (mean of ca, cb) against vref
     |  MPA, MPB on pg           |          +----------+
     |  ca: Q1 (4)  cb: Q2 (60)  |<--- pg held, vref kicked, ca and cb tied --- startup
     |  R2, R1 with TRIM_V[3:0]  |
     +------+-------------+------+          bias: tails of the three amplifiers
            ca, cb ---> amp_main ---> vref
                                   |
     +-----------------------------+-----+
     | v2i_amp, v2i: MP0, rI, TRIM_I[3:0]|
     +-----------------+-----------------+
                       | iref
     +-----------------+-----------------+
     | sinks: MN0, 1:2 mirrors           |---> IOUT0..IOUT3
     +-----------------+-----------------+
                       | copy
     +-----------------+-----------------+
     | tmux <-- TEST_EN, TEST_SEL        |---> ATEST (VREF through a 1 Mohm isolator, or the copy)
     +-----------------------------------+
```

## Results

The figures below come from `signoff run signoff/bias.toml` in one run of `bash .ci/run` on a clean clone on 2026-12-26, which took 1121 s on 8 cores (19 minutes, with the layout, the tests, the kit-rule script and the two drawn-block configurations). That run ends in SIGNOFF PASS for all three configurations, with all 30 rows of signoff/bias.toml met and the three planted faults caught. doc/datasheet.md gives the same figures as minimum, typical and maximum, with the model's. bgr_core and amp_main are simulated from their layouts, extracted by signoff with capacitance only, and every other block from its schematic in ip/. The tables call this the extracted core. The schematic columns come from the same testbenches with every block from its schematic, `signoff sim signoff/bias.toml func tc psr iout pad startup events idd loops --schematic` on the same day and the same circuit. Both draw their mismatch samples from the same seeds, but the extracted netlists list their devices in another order, so the sample draws differ between the two columns. Figures without samples are for nominal devices, and because extraction adds capacitance only, their DC figures agree.

At typical (tt: 3.3 V, 27 C), after both trims, extracted core:

| figure | value | testbench |
|---|---|---|
| VREF (TRIM_V code 7) | 1.0422 V | func |
| IOUT0, IOUT1, IOUT2, IOUT3 (TRIM_I code 8) | 19.979 uA each | func |
| largest output error | 0.11 % | func |
| supply current, normal mode, delivered currents excluded | 58.8 uA | idd |
| PSR of VREF at 100 Hz | -97.0 dB | psr |
| VREF TC, box method, -40 to 125 C, worst of 20 samples | 15.3 ppm/C | tc |
| phase margin, Brokaw loop | 70.8 deg (3.97 MHz) | loops |
| phase margin, Brokaw loop with VREF on the loaded pad | 71.2 deg (3.96 MHz) | loops |
| phase margin, common-mode loop | 83.2 deg (16.8 kHz) | loops |
| overshoot of the collector mean after a 1 mV step | 0.0001 % | loops |
| phase margin, converter loop | 72.2 deg (674 kHz) | loops |
| Brokaw over common-mode unity-gain frequency | 235 | loops |
| real-number model against the transistors, output current at -40, 27 and 125 C | 0.044 % | model |
| output drift over -40 to 125 C against 27 C, model at the searched codes | 0.38 % | model |
| VREF TC, box method, model at the searched codes | 9.1 ppm/C | model |

Worst value of each row at each corner, extracted core and schematics:

| row | limit | tt | slow_cold | fast_hot | tt, schematic | slow_cold, schematic | fast_hot, schematic |
|---|---|---|---|---|---|---|---|
| output error, whole circuit (%) | 5 | 0.11 | 1.05 | 0.57 | 0.11 | 1.05 | 0.57 |
| VREF TC, 20 samples (ppm/C) | 60 | 15.3 | 13.8 | 15.8 | 14.7 | 14.2 | 16.4 |
| PSR at 100 Hz (dB) | -60 | -97.0 | -90.4 | -82.8 | -97.0 | -90.4 | -82.8 |
| output error over temperature, 20 samples (%) | 5 | 1.38 | 1.65 | 1.72 | 1.62 | 1.76 | 1.84 |
| test pad against each output, pad and outputs at one voltage from 0.5 V to VDD, 20 samples (%) | 2 | 0.70 | 0.75 | 0.61 | 0.77 | 0.79 | 0.71 |
| phase margin, Brokaw loop (deg) | 50 | 70.8 | 72.6 | 68.3 | 75.6 | 77.2 | 73.3 |
| phase margin, Brokaw loop in test mode (deg) | 50 | 71.2 | 73.0 | 68.7 | 75.9 | 77.6 | 73.6 |
| phase margin, common-mode loop (deg) | 50 | 83.2 | 83.2 | 83.4 | 83.4 | 83.3 | 83.6 |
| phase margin, converter loop (deg) | 50 | 72.2 | 73.9 | 70.5 | 72.2 | 73.9 | 70.5 |
| unity-gain frequency ratio | 10 | 235 | 257 | 205 | 284 | 314 | 244 |
| settling after a 10 us ramp, 10 samples (us) | 50 | 10.2 | 20.6 | 6.5 | 10.1 | 20.4 | 6.5 |
| largest VCE at power-up, 10 samples (V) | 1.5 | 0.71 | 0.80 | 0.57 | 0.70 | 0.79 | 0.57 |
| largest VCE on supply steps and mode changes (V) | 1.5 | 0.75 | 0.85 | 0.61 | 0.75 | 0.85 | 0.61 |
| break-before-make gap between the VREF and copy paths (ns) | 0 | 31.2 | 36.5 | 33.6 | 31.2 | 36.5 | 33.6 |
| largest base-collector forward voltage at power-up, 10 samples (V), printed | - | 0.22 | 0.18 | 0.27 | 0.20 | 0.17 | 0.25 |
| largest base-collector forward voltage on supply steps and mode changes (V), printed | - | 0.087 | 0.085 | 0.107 | 0.088 | 0.085 | 0.109 |
| collector mean off vb, -40 to 125 C, 20 samples (mV) | 60 | 33.4 | 32.8 | 33.7 | 29.3 | 28.6 | 29.9 |
| model against the transistors, output current (%) | 1 | 0.044 | 0.027 | 0.082 | | | |
| model output drift over temperature (%) | 1.5 | 0.38 | 0.49 | 0.58 | | | |
| output error, ATEST open in normal mode (%) | 5 | 0.11 | 1.05 | 0.57 | 0.11 | 1.05 | 0.57 |
| supply current, ATEST open (uA) | 80 | 58.8 | 45.8 | 78.6 | 58.8 | 45.7 | 78.6 |
| settling after a 10 us ramp, ATEST open (us) | 50 | 9.8 | 20.0 | 6.4 | 9.8 | 19.9 | 6.4 |
| largest VCE at power-up, ATEST open (V) | 1.5 | 0.67 | 0.76 | 0.54 | 0.67 | 0.76 | 0.54 |
| largest distance between centroids over the unit pitch, matched groups (drawn) | 0.1 | 0 | | | | | |
| units off their group's orientation, groups without dummies (drawn) | 0 | 0, 0 | | | | | |
| LU.b violations, wide-metal spacing violations (drawn, scripts/rules.tcl) | 0 | 0, 0 | | | | | |

The supply-current row applies at typical only. The test-pad row sweeps ATEST and the four outputs together from 0.5 V to VDD in copy mode, after both trims, and takes the worst point of the sweep. The break-before-make row is the project's own, and the events testbench counts each switch gate of the test paths from 0.5 V past its off level. The matching and rules rows read the drawn GDS and have no corners. The model rows come from the command bench model, which fits the real-number model at each corner and runs no schematic column. The rows with ATEST open run with nominal devices and nothing on the pad in normal mode. Every sample of the run gave every figure. The base-collector forward voltage of every npn13G2 is printed beside VCE and is no row of the specification.

The three planted faults are caught: a sink unit wired to the wrong output fails func_typical (50.1 %), every R2 unit drawn one pitch off the common centre fails matching_centroid (1.32 pitches), and the PTAT leg's gate wired to vdd fails model_drift (1.86 to 1.99 %), while the model still agrees with the faulty transistors, because TRIM_I hides the missing current at 27 C.

The trim codes that the 27 C search picks over the 20 samples of the tc and iout rows:

| trim | tt | slow_cold | fast_hot |
|---|---|---|---|
| TRIM_V | 4 to 8 | 3 to 7 | 4 to 9 |
| TRIM_I | 8 to 9 | 13 to 14 | 1 to 2 |

TRIM_I cannot keep every corner's nominal code between 4 and 11 with a step under 2 %. rppd, the converter's MOS and VREF spread the untrimmed output current by about 22 % between fast_hot and slow_cold, against the 28 % that 15 steps of under 2 % span. The range is centred instead, with the ideal code near 1.4 at fast_hot and 13.6 at slow_cold, and the mismatch samples pick codes 1 to 14. doc/notes.md gives the figures.

doc/records.md holds the longer runs outside CI, all run on the final circuit on 2026-12-26. With 50 mismatch samples a corner under the project's own seed, every sample of tc, iout, pad and startup gives every figure, and the test pad stays within 0.90 % of each output from 0.5 V to VDD. TRIM_V keeps mean +- 4 sigma of its codes inside 0 to 15 at every corner (1.4 to 11.1 at slow_cold), while TRIM_I does so only at tt. A 100 ns supply ramp keeps VCE at least 738 mV under 1.5 V. The 10 ms ramp stops the solver at tt and slow_cold, below 1.9 V of supply. 58 of the 60 crossing runs meet their rows, the pad row with at most 0.14 % (ss, 3.6 V, -40 C), and the events runs at ss, 125 C and 2.7 V and at ff, -40 C and 2.7 V stop on test-mode edges. signoff/pending lists each of these with its cause.

signoff/bgr_core.toml and signoff/amp_main.toml sign off each drawn block on its own, with DRC in the kit's deck, LVS, extraction and the locked row at the three corners on the whole circuit with that one block extracted. Both end in SIGNOFF PASS in the same CI run: PSR at most -82.8 dB (fast_hot) with bgr_core extracted, and a Brokaw phase margin of at least 69.2 degrees (fast_hot) with amp_main extracted. The extraction of atest_pad gives 957 fF of wiring on the pad's own layout. A configuration of kind analog simulates every kit cell from a layout, and the kit's analog pad fails LVS on its own, because its vss and iovss both tap the substrate. The testbenches therefore load ATEST with atest_pad (benches/atest_pad.sp), the kit's pad with its two grounds on one port as this chip connects them, drawn by layout/pad.tcl around the kit's own layout.

| block | area (um2) | wiring (fF) | DRC | LVS |
|---|---|---|---|---|
| bgr_core | 20436 | 1041 | 0 errors | match (150 devices, 12 ports) |
| amp_main | 5461 | 193 | 0 errors | match (24 devices, 7 ports) |

## Commands

The whole circuit at typical, with both trims searched at 27 C, printing VREF and the four output currents:

    make main

The tests of the project's measurement scripts and the self-checking testbench of the real-number model (Icarus Verilog):

    make test

`make layout` draws the core and ATEST's pad, which the sign-off needs, and `make rules` measures LU.b and the spacing beside wide metal on it. `make build` checks that signoff reads the configuration and that every netlist parses. `make records` runs the longer records of doc/records.md, `make crossings` runs the crossings of the corners for the last section of that file, `make figures` runs the characteristics of that file (output compliance, line regulation, noise and the trim transfer), and `make signoff` runs the sign-off. `make plots` draws the datasheet's curves with gnuplot, and `make target` recomputes the zero-TC VREF target of ip/bias_target.sp from the tc testbench. CI runs none of records, crossings, figures, plots and target, and the configurations of the records are kept in records/, because CI runs every configuration in signoff/.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT (ihp-sg13g2 0.3.0), Magic for the layout and its reading, KLayout for the layout pictures, Icarus Verilog for the model, gnuplot for the curves, tclsh 8.6, make, and `signoff`, the sign-off command. .ci/run installs tclsh, make, Icarus Verilog and gnuplot-nox from Debian when they are missing. `signoff run signoff/bias.toml` runs every testbench at the specification's corners and judges each figure against the locked rows of signoff/bias.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its best figure and reason.

## Pins

| pin | kind | function |
|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V |
| IOUT0..IOUT3 | analog sink | 20 uA each after trim, within 1 % of the 0.5 V current from 0.5 V to 1.2 V, and within 5.3 % up to VDD |
| ATEST | analog pad | VREF (sensed through the isolator) or the copy current (forced voltage); in normal mode leave open or at VSS |
| TEST_EN | digital in | 1 selects test mode |
| TEST_SEL | digital in | in test mode, 0 routes VREF and 1 routes the copy |
| TRIM_V[3:0] | digital in | Brokaw ratio trim, set at 27 C |
| TRIM_I[3:0] | digital in | converter resistor trim, set at 27 C after TRIM_V |

The digital pins are static levels from the chip's 3.3 V domain. In normal mode both test paths are open, tmux holds ATEST to VSS through 100 kohm, and the copy carries no current.

## Trim

The tester sets TEST_EN = 1 and TEST_SEL = 0, reads VREF on ATEST with a 1 Gohm, 50 pF voltmeter and picks the TRIM_V code closest to the zero-TC target of ip/bias_target.sp (1.0417 V at the pin). It then sets TEST_SEL = 1, forces ATEST to 0.5 V and picks the TRIM_I code whose copy current is closest to 20 uA. Every testbench makes the same search on the same pin, over all 16 codes.

## Layout of the repository

| path | contents |
|---|---|
| ip/ | one block a file, and bias_top, which only wires them |
| benches/ | ngspice testbenches, one for each group of locked rows, and their shared fixture |
| scripts/ | Tcl measurements (box TC, loop gain, settling, noise, matching, kit rules), the model bench, the records run and the plots |
| model/ | the real-number SystemVerilog model, its self-checking testbench and the harness of the model bench |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| records/ | the configurations of the records outside CI, with their own corners and sampled rows |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| layout/ | layout/core.tcl, which draws bgr_core and amp_main, layout/pad.tcl, which places the kit's pad as atest_pad, and the renderer of the pictures |
| doc/ | datasheet, design review, design notes, records, the curves and the layout pictures |

## Deviations from the plan

The common-mode loop is opened at the cmfb_amp input gate instead of at pg. The Miller capacitor of cmfb_amp runs from its first-stage output to the collector mean, across the pg stage and MPA/MPB, so cmfb_amp has a port of its own for the capacitor's far plate (miller), and a break at pg would leave a second path around the loop. bgr_core also brings out the collector mean (cm), and startup has a port for its kick node (kick), which holds the first stages of amp_main and cmfb_amp balanced during start-up.

bgr_core and startup share a port that the plan does not have (tie). While startup kicks vb and for about a microsecond after, two NMOS switches in bgr_core tie both collectors to vb, so neither npn13G2 can saturate before MPA and MPB carry current, and amp_main parks its output stage at balance. The tie is released over about 200 ns.

A 1 Mohm rppd runs from the collector mean to vb. npn13G2 self-heating gives the collector common mode a negative conductance at 125 C, because the dense Q1 heats more than Q2 as the collectors rise, and without the load the opened common-mode loop had a right-half-plane pole near 0.3 Hz at fast_hot. The pg preset is 0.76 of the core branch current, the cmfb_amp steering stage can add up to 0.75, and cmfb_amp limits the swing of its first-stage output to one threshold either side of its mirror node.

sinks has no copy switch and no enable port (copy_en). The copy sink's drain is the copy port, and the copy switch of tmux is one transmission gate, so the copy sink sees the pad's voltage up to VDD, as each output sink sees its pin, and holds copy at VSS with no current while the path is open.

tmux holds ATEST to VSS through 100 kohm and 1 pF in normal mode, so that the pad may be left unbonded, and a voltage on the pad in normal mode draws 25 to 40 uA through the hold. The outputs hold 1 % only up to 1.2 V instead of up to VDD, because the sinks are single devices without a cascode.

Q2 has 60 unit emitters against Q1's 4 (the plan has 32 against 4), and each resistor of the R1/R2 ratio is a whole number of 1 um by 5 um rppd units, to narrow the untrimmed spread of VREF. The 1 Mohm isolator of tmux is on the vref side of the VREF switch. doc/notes.md gives the failures behind each change.

## Layout

layout/core.tcl draws bgr_core and amp_main in Magic with the kit's device generators and the kit's own npn13G2 cell, and `make layout` writes build/gds/bgr_core.gds and build/gds/amp_main.gds, and build/gds/atest_pad.gds from layout/pad.tcl. The sizes below are the outlines that layout/core.tcl draws, and the areas in the results come from the LVS of the same CI run. `make pictures` renders the PNGs below with KLayout. Every port and every inner net that a testbench probes or sets a nodeset on is labelled in the top cell.

| block | size (um) | arrangement |
|---|---|---|
| bgr_core | 199.2 x 102.5 | npn13G2 array of 10 x 10 units with Q1's 4 units at the centre, 60 Q2 units around them and a ring of 36 dummies; R1 and R2 units interleaved about a common centre with end dummies; MPA/MPB and their degeneration ABBA; substrate ties for LU.b |
| amp_main | 96.5 x 56.5 | input pair as a cross-quad, mirror ABBA, Miller capacitor as four 20 um cap_cmim units |

scripts/matching.tcl reads each GDS through Magic and prints, for every matched group, the distance between the centroids of its members over the unit pitch, the units whose orientation differs from the group's, and the groups without dummies. It runs in the sign-off as the matching testbench.

![bgr_core](doc/bgr_core.png)

![amp_main](doc/amp_main.png)
