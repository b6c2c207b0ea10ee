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

All figures below come from one run of `bash .ci/run`, which ends in `signoff run signoff/bias.toml`, on a clean clone on 2026-12-25. They are from the schematics in ip/, with nominal devices where no samples are named. The tc and psr rows are specified on the extracted core, which is not drawn yet, so both figures are from schematics.

At typical (tt: 3.3 V, 27 C), after both trims:

| figure | value | testbench |
|---|---|---|
| VREF (TRIM_V code 8) | 1.0405 V | func |
| IOUT0, IOUT1, IOUT2, IOUT3 (TRIM_I code 7) | 20.034 uA each | func |
| largest output error | 0.17 % | func |
| supply current, normal mode, delivered currents excluded | 58.9 uA | idd |
| PSR of VREF at 100 Hz | -87.8 dB | psr |
| VREF TC, box method, -40 to 125 C, worst of 20 samples | 26.2 ppm/C | tc |
| phase margin, Brokaw loop | 85.7 deg (3.49 MHz) | loops |
| phase margin, Brokaw loop with VREF on the loaded pad | 84.6 deg (3.43 MHz) | loops |
| phase margin, common-mode loop | 75.6 deg (14.6 kHz) | loops |
| phase margin, converter loop | 72.6 deg (661 kHz) | loops |
| Brokaw over common-mode unity-gain frequency | 239 | loops |

Worst value of each row at each corner of the same run:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| output error, whole circuit (%) | 5 | 0.17 | 1.31 | 1.00 |
| VREF TC, 20 samples (ppm/C) | 60 | 26.2 | 25.4 | 19.9 |
| PSR at 100 Hz (dB) | -60 | -87.8 | -97.0 | -82.5 |
| output error over temperature, 20 samples (%) | 5 | 1.79 | 1.61 | 1.67 |
| test pad against each output, 20 samples (%) | 2 | 0.72 | 0.79 | 0.69 |
| phase margin, Brokaw loop (deg) | 50 | 85.7 | 88.2 | 82.1 |
| phase margin, Brokaw loop in test mode (deg) | 50 | 84.6 | 87.2 | 81.0 |
| phase margin, common-mode loop (deg) | 50 | 75.6 | 75.6 | 75.6 |
| phase margin, converter loop (deg) | 50 | 72.6 | 74.3 | 71.0 |
| unity-gain frequency ratio | 10 | 239 | 266 | 207 |
| settling after a 10 us ramp, 10 samples (us) | 50 | 10.2 | 20.8 | 6.6 |
| largest VCE at power-up, 10 samples (V) | 1.5 | 0.76 | 0.90 | 0.56 |
| largest VCE on supply steps and mode changes (V) | 1.5 | 0.89 | 0.99 | not measured |

The supply-current row applies at typical only. At fast_hot the events testbench stops at 12.7 us of its power-up, on a timestep too small in a saturated npn13G2, so vce_events has no figure there. The same circuit gave 0.75 V at fast_hot in `signoff sim` runs with other integration options. The model row has no figure, because the real-number model is not built yet. Both rows are listed in signoff/pending with the other open parts (the drawn core and its extracted runs, the datasheet, the second circuit fault and the layout fault, and the runs at the crossings of the corners). The run ends in SIGNOFF OPEN.

## Commands

The whole circuit at typical, with both trims searched at 27 C, printing VREF and the four output currents:

    make main

The tests of the project's measurement scripts:

    make test

`make layout` draws the core, which the sign-off needs. `make build` checks that signoff reads the configuration and that every netlist parses. `make records` runs the longer records of doc/records.md, `make crossings` runs the crossings of the corners for the last section of that file, and `make signoff` runs the sign-off. CI runs neither records target, and their configurations are kept in records/, because CI runs every configuration in signoff/.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT (ihp-sg13g2 0.3.0), Magic for the layout and its reading, KLayout for the pictures, tclsh 8.6, make, and `signoff`, the sign-off command. `signoff run signoff/bias.toml` runs every testbench at the specification's corners and judges each figure against the locked rows of signoff/bias.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its best figure and reason.

## Pins

| pin | kind | function |
|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V |
| IOUT0..IOUT3 | analog sink | 20 uA each after trim, 0.5 V to VDD |
| ATEST | analog pad | VREF (sensed through the isolator) or the copy current (forced voltage) |
| TEST_EN | digital in | 1 selects test mode |
| TEST_SEL | digital in | in test mode, 0 routes VREF and 1 routes the copy |
| TRIM_V[3:0] | digital in | Brokaw ratio trim, set at 27 C |
| TRIM_I[3:0] | digital in | converter resistor trim, set at 27 C after TRIM_V |

The digital pins are static levels from the chip's 3.3 V domain. In normal mode ATEST is isolated and the copy carries no current.

## Trim

The tester sets TEST_EN = 1 and TEST_SEL = 0, reads VREF on ATEST with a 1 Gohm, 50 pF voltmeter and picks the TRIM_V code closest to the zero-TC target of ip/bias_target.sp (1.039 V at the pin). It then sets TEST_SEL = 1, forces ATEST to 0.5 V and picks the TRIM_I code whose copy current is closest to 20 uA. Every testbench makes the same search on the same pin, over all 16 codes.

## Layout of the repository

| path | contents |
|---|---|
| ip/ | one block a file, and bias_top, which only wires them |
| benches/ | ngspice testbenches, one for each group of locked rows, and their shared fixture |
| scripts/ | Tcl measurements (box TC, loop gain, settling) and the records run |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| records/ | the configurations of the records outside CI, with their own corners and sampled rows |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| layout/ | layout/core.tcl, which draws bgr_core and amp_main, and the renderer of their pictures |
| doc/ | design review, design notes, records and the layout pictures |

## Deviations from the plan

The common-mode loop is opened at the cmfb_amp input gate instead of at pg. The Miller capacitor of cmfb_amp runs from its first-stage output to the collector mean, across the pg stage and MPA/MPB, so cmfb_amp has a port of its own for the capacitor's far plate (miller), and a break at pg would leave a second path around the loop. bgr_core also brings out the collector mean (cm), and startup has a port for its kick node (kick), which holds the first stages of amp_main and cmfb_amp balanced during start-up.

bgr_core and startup share a port that the plan does not have (tie). While startup kicks vb and for about a microsecond after, two NMOS switches in bgr_core tie both collectors to vb, so neither npn13G2 can saturate before MPA and MPB carry current, and amp_main parks its output stage at balance. The tie is released over about 200 ns.

A 1 Mohm rppd runs from the collector mean to vb. npn13G2 self-heating gives the collector common mode a negative conductance at 125 C, because the dense Q1 heats more than Q2 as the collectors rise, and without the load the opened common-mode loop had a right-half-plane pole near 0.3 Hz at fast_hot. The pg preset is 0.76 of the core branch current, the cmfb_amp steering stage can add up to 0.75, and cmfb_amp limits the swing of its first-stage output to one threshold either side of its mirror node.

Q2 has 60 unit emitters against Q1's 4 (the plan has 32 against 4), and each resistor of the R1/R2 ratio is a whole number of 1 um by 5 um rppd units, to narrow the untrimmed spread of VREF. The 1 Mohm isolator of tmux is on the vref side of the VREF switch. doc/notes.md gives the failures behind each change.

## Layout

layout/core.tcl draws bgr_core and amp_main in Magic with the kit's device generators and the kit's own npn13G2 cell, and `make layout` writes build/gds/bgr_core.gds and build/gds/amp_main.gds. `make pictures` renders the PNGs below with KLayout. Every port and every inner net that a testbench probes or sets a nodeset on is labelled in the top cell.

| block | size (um) | arrangement |
|---|---|---|
| bgr_core | 199.2 x 102.5 | npn13G2 array of 10 x 10 units with Q1's 4 units at the centre, 60 Q2 units around them and a ring of 36 dummies; R1 and R2 units interleaved about a common centre with end dummies; MPA/MPB and their degeneration ABBA; substrate ties for LU.b |
| amp_main | 96.5 x 56.5 | input pair as a cross-quad, mirror ABBA, Miller capacitor as four 20 um cap_cmim units |

scripts/matching.tcl reads each GDS through Magic and prints, for every matched group, the distance between the centroids of its members over the unit pitch, the units whose orientation differs from the group's, and the groups without dummies. It runs in the sign-off as the matching testbench.

![bgr_core](doc/bgr_core.png)

![amp_main](doc/amp_main.png)
