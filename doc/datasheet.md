# punto-bias datasheet

punto-bias is the bias reference of an optical-link transceiver on IHP SG13G2. A Brokaw bandgap gives VREF near 1.04 V, and a voltage-to-current converter turns it into four 20 uA current sinks for the laser driver and the TIA. A slow common-mode loop holds the mean of the two collector nodes of the bandgap at VREF, so each npn13G2 keeps its VCE near one VBE at every supply. Two 4-bit trims, set at 27 C on the production tester, adjust VREF to its zero-TC value and then the output current to 20 uA. In test mode one analog pad carries VREF or a copy of the output current.

The block runs from one supply of 2.7 to 3.6 V and uses sg13_hv MOS, npn13G2, rppd and cap_cmim only. bgr_core and amp_main are drawn, and every other block is a schematic.

## Block diagram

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

## Pins

| pin | kind | range | function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | supply and ground |
| IOUT0..IOUT3 | analog sink | 0.5 V to VDD | 20 uA each after trim, within 1 % of the 0.5 V current from 0.5 V to 1.2 V |
| ATEST | analog pad | 0 V to VDD | test mode: VREF through a 1 Mohm isolator, or the copy current into a forced voltage; in normal mode leave open or at VSS |
| TEST_EN | digital in | VDD CMOS | 1 selects test mode |
| TEST_SEL | digital in | VDD CMOS | in test mode, 0 routes VREF and 1 routes the copy |
| TRIM_V[3:0] | digital in | VDD CMOS | Brokaw ratio trim, set at 27 C |
| TRIM_I[3:0] | digital in | VDD CMOS | converter resistor trim, set at 27 C after TRIM_V |

The digital pins are static levels from the chip's 3.3 V domain. Each output sinks its current into the next stage, which must keep the pin at 0.5 V or above.

## Operation

At power-up, startup holds pg at VDD, kicks vb and ties both collectors to vb until MPA and MPB carry current, then releases pg at a preset from a replica of MPA. amp_main then holds the two collectors equal, and cmfb_amp moves pg until the mean of the collectors sits at VREF. The common-mode loop crosses at about 17 kHz, more than 200 times below the Brokaw loop, so the two loops do not interact. v2i_amp forces VREF across rI, whose current MP1 copies into iref together with a small PTAT current from pg, and the sinks mirror iref into each output at a ratio of two.

In normal mode (TEST_EN = 0) both test paths are open, ATEST is held to VSS through 100 kohm inside tmux, and the copy leg carries no current. The pad may be left open or tied to VSS. A voltage on it in normal mode draws its current through the hold, 25 to 40 uA at VDD.

## Trim procedure

Both trims are set once, at 27 C, in this order:

1. Set TEST_EN = 1 and TEST_SEL = 0. Read VREF on ATEST with a voltmeter of at least 1 Gohm and 50 pF or less, and pick the TRIM_V code whose reading is closest to vref_target (1.0417 V at the pin, the zero-TC value given in ip/bias_target.sp).
2. Set TEST_SEL = 1, force ATEST to 0.5 V, and pick the TRIM_I code whose forced current is closest to 20 uA.
3. Set TEST_EN = 0.

Both trims are monotonic. A higher TRIM_V code raises VREF and a higher TRIM_I code raises the output current.

## Test mode

| TEST_EN | TEST_SEL | ATEST | copy leg |
|---|---|---|---|
| 0 | either | held to VSS through 100 kohm | off |
| 1 | 0 | VREF through the 1 Mohm isolator | off |
| 1 | 1 | sinks the copy current from a forced voltage | on, matched to one output |

The outputs keep their currents in every mode. A mode change opens one path before it closes the other, with at least 31 ns between them (row bbm_events), so VREF never meets the copy. Each path is a transmission gate, so the copy sink sees the pad's voltage up to VDD as an output sink sees its pin. Entering test mode with ATEST anywhere from 0 V to VDD leaves every npn13G2 below 0.85 V of VCE (row vce_events).

## Electrical characteristics

Conditions are the specification's three corners: tt (typical process, 3.3 V, 27 C), slow_cold (ss with wcs passives and npn13G2, 2.7 V, -40 C) and fast_hot (ff with bcs passives and npn13G2, 3.6 V, 125 C). Both trims are searched at 27 C as on the tester, at the corner's process and supply. The minimum and maximum are the extremes over the three corners, and the typical value is that of tt. Where mismatch samples were run, the extremes are over every sample, and the typical value is the mean of the tt samples.

The source column says what was simulated. Extracted means bgr_core and amp_main from their layouts (capacitance only) and every other block from its schematic, schematic means every block from its schematic, and model means the real-number model at the parameters fitted at each corner. The runs are:

- CI: `signoff run signoff/bias.toml` within `bash .ci/run` on a clean clone, 2026-12-26, on the circuit described here.
- figures: `tclsh scripts/records.tcl figures` on 2026-12-26 (`make figures`), nominal devices, section Characteristics of doc/records.md.
- design review: ngspice sweeps of the sinks block alone with an ideal reference current, run for the review of the open-pad hold and the output range (doc/design_review.rst), not kept in the project.

| parameter | conditions | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| VREF on the pin after TRIM_V | 27 C, nominal devices | 1.0399 | 1.0409 | 1.0444 | V | extracted | figures |
| VREF temperature coefficient | box method, -40 to 125 C, trimmed at 27 C, 20 samples a corner | 7.2 | 10.5 | 15.8 | ppm/C | extracted | CI, row tc |
| VREF temperature coefficient | box method, -40 to 125 C, at the searched codes | 9.1 | 9.1 | 11.3 | ppm/C | model | CI, bench model |
| VREF line regulation | VDD 2.7 to 3.6 V, nominal devices | 0.016 | 0.018 | 0.114 | mV/V | extracted | figures |
| VREF supply rejection | 100 Hz, nominal devices | -97.0 | -97.0 | -82.8 | dB | extracted | CI, row psr |
| VREF supply rejection | 1 kHz, nominal devices | -94.2 | -94.2 | -82.8 | dB | extracted | CI, bench psr |
| VREF noise | 0.1 to 10 Hz, nominal devices | 11.0 | 13.6 | 17.8 | uV rms | extracted | figures |
| VREF noise | 10 Hz to 100 kHz, nominal devices | 37.3 | 41.6 | 47.4 | uV rms | extracted | figures |
| VREF noise density | 1 kHz, nominal devices | 157 | 183 | 223 | nV/sqrt(Hz) | extracted | figures |
| output current after trim | each output at 0.5 V, corner temperature, nominal devices | 19.79 | 19.98 | 19.98 | uA | extracted | CI, bench func |
| output error after trim | largest of four against 20 uA, nominal devices | 0.11 | 0.11 | 1.05 | % | extracted | CI, row func_corners |
| output error over temperature | largest of four against 20 uA, -40 to 125 C, 20 samples a corner | 0.54 | 0.90 | 1.72 | % | extracted | CI, row iout |
| output drift over temperature | against 27 C, -40 to 125 C, at the searched codes | 0.38 | 0.38 | 0.58 | % | model | CI, row model_drift |
| model against transistors | output current at -40, 27 and 125 C | 0.027 | 0.044 | 0.082 | % | model | CI, row model |
| output line regulation | VDD 2.7 to 3.6 V, worst output, nominal devices | 0.0053 | 0.0076 | 0.0213 | %/V | extracted | figures |
| output compliance, within 1 % | pin voltage from 0.5 V up to | 1.25 | 1.37 | 1.61 | V | extracted | figures |
| output change from 0.5 V to VDD | nominal devices | 2.20 | 3.39 | 4.40 | % | extracted | figures |
| output compliance, within 1 %, other processes at -40 C | sinks alone, ff, fs, tt, sf | 1.216 | | 1.242 | V | schematic | design review |
| output change from 0.5 V to 3.6 V at -40 C | sinks alone, ff, tt, ss | 5.16 | | 5.30 | % | schematic | design review |
| copy current against each output | pad and outputs at one voltage, swept from 0.5 V to VDD, 20 samples a corner | 0.16 | 0.45 | 0.75 | % | extracted | CI, row pad |
| supply current | normal mode, outputs excluded, nominal devices | 45.8 | 58.8 | 78.6 | uA | extracted | CI, rows idd and idd_atest_open |
| settling after power-up | VREF and outputs within 1 %, from the end of a 10 us ramp, 10 samples a corner | 6.3 | 9.9 | 20.6 | us | extracted | CI, row settle |
| largest VCE at power-up | 10 samples a corner | 0.53 | 0.68 | 0.80 | V | extracted | CI, row vce |
| largest VCE on supply steps and mode changes | nominal devices | 0.61 | 0.75 | 0.85 | V | extracted | CI, row vce_events |
| phase margin, Brokaw loop | normal mode, nominal devices | 68.3 | 70.8 | 72.6 | deg | extracted | CI, row pm_brokaw |
| phase margin, Brokaw loop in test mode | VREF on the loaded pad | 68.7 | 71.2 | 73.0 | deg | extracted | CI, row pm_brokaw_test |
| phase margin, common-mode loop | nominal devices | 83.2 | 83.2 | 83.4 | deg | extracted | CI, row pm_cmfb |
| phase margin, converter loop | nominal devices | 70.5 | 72.2 | 73.9 | deg | extracted | CI, row pm_v2i |
| Brokaw over common-mode unity-gain frequency | nominal devices | 205 | 235 | 257 | | extracted | CI, row ugf_ratio |

The specification sets the supply current at typical only (58.8 uA against 80 uA). The minimum and maximum given come from the rows with ATEST open, nominal devices. At tt, where both ran, ATEST open and ATEST held by the tester give the same 58.8 uA. The README's results give the schematic figures of the same testbenches beside the extracted ones, from `signoff sim signoff/bias.toml func tc psr iout pad startup events idd loops --schematic` on the same circuit. They differ from the extracted core by at most 5 degrees of phase margin and under 1 ppm/C of worst VREF TC. doc/plots.md holds the curves of VREF and the outputs over temperature, PSR from 10 Hz to 10 MHz, the loop gains and the power-up at tt.

## Trims

| trim | range | step | monotonic |
|---|---|---|---|
| TRIM_V | 97.3 mV over codes 0 to 15 at every corner | 6.49 mV mean, 6.41 to 6.72 mV | yes, at every corner |
| TRIM_I | -12.0 % to +13.6 % about the searched code at tt, -19.4 % to +3.9 % at slow_cold, -1.5 % to +27.3 % at fast_hot | 1.71 % mean, 1.48 % to 1.94 % | yes, at every corner |

The figures are from the figures run, nominal devices, 27 C. The searched codes are 7, 6 and 8 for TRIM_V and 8, 13 and 1 for TRIM_I at tt, slow_cold and fast_hot. With 20 mismatch samples a corner (CI, rows trim_v_inside and trim_i_inside) TRIM_V picks codes 3 to 9 and TRIM_I codes 1 to 14, so the TRIM_I range leaves about one code to each end at the outer corners.

## Real-number model

model/bias_model.sv gives VREF and the output currents as functions of temperature T (C), supply VDD and both trim codes:

    VREF  = V0 + V0_STEP code_v + (S0 + S_STEP code_v)(T - T0) + C (T - T0)^2 + L (VDD - VDD0)
    rI    = (R_MAIN + R_UNIT (15 - code_i)) (1 + A1 (T - T0) + A2 (T - T0)^2)
    I_ref = VREF / rI + IP0 + IP1 (T - T0) + IP2 (T - T0)^2
    I_out = K0 (1 + K1 (T - T0) + K2 (T - T0)^2) I_ref

rI includes the ratio of the converter's copy mirror, and the IP terms are the current of the PTAT leg. The command bench model (scripts/model.tcl) fits the parameters at each corner from block simulations: the closed reference at TRIM_V codes 0, 8 and 15 and, at code 8, at the far end of the 2.7 to 3.6 V range for L; the converter and sinks with VREF and pg forced to the reference's, with the PTAT leg on and off at TRIM_I codes 0 and 15. Every sweep runs up from -40 C by continuation in 1 C steps. The bench then searches both trims on the whole circuit at 27 C and compares the model with the transistors at -40, 27 and 125 C. The defaults of the module are the tt fit. The fits of the CI run are:

| parameter | unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VDD0 | V | 3.3 | 2.7 | 3.6 |
| V0 | V | 0.99672 | 1.00231 | 0.99324 |
| V0_STEP | mV | 6.504 | 6.502 | 6.504 |
| S0 | uV/C | -157.1 | -137.8 | -169.0 |
| S_STEP | uV/C | 22.76 | 22.73 | 22.76 |
| C | uV/C^2 | -0.184 | -0.179 | -0.187 |
| L | uV/V | -71 | -61 | -64 |
| R_MAIN | kohm | 95.54 | 105.09 | 86.02 |
| R_UNIT | kohm | 1.961 | 2.149 | 1.772 |
| A1 | ppm/C | 163.6 | 164.4 | 162.7 |
| A2 | ppm/C^2 | 0.399 | 0.400 | 0.399 |
| IP0 | nA | 494.7 | 450.6 | 547.6 |
| IP1 | nA/C | 1.591 | 1.446 | 1.766 |
| IP2 | pA/C^2 | -0.131 | -0.129 | -0.135 |
| K0 | | 1.9909 | 1.9900 | 1.9919 |
| K1 | ppm/C | 14.7 | 15.7 | 13.6 |
| K2 | ppm/C^2 | -0.0163 | -0.0173 | -0.0153 |

A self-checking testbench (model/bias_model_tb.sv, run by `make test`) drives the model over codes, temperature and supply, and checks monotonic trims, the sign of each temperature and supply term, the test-mode outputs, and that no output is unknown or not a number.

## Layout

bgr_core and amp_main are drawn by layout/core.tcl. Both pass the kit's DRC deck with no error and match LVS, and scripts/matching.tcl and scripts/rules.tcl find no matching slip and no LU.b or wide-metal spacing violation (CI, rows matching_centroid, matching_orientation, matching_dummies, rules_lub and rules_wide_spacing). Each block is also signed off on its own, with the whole circuit simulated around that one extracted block, and signoff/bgr_core.toml and signoff/amp_main.toml end in SIGNOFF PASS (CI).

| block | outline (um) | area from LVS (um2) | wiring capacitance (fF) |
|---|---|---|---|
| bgr_core | 199.2 x 102.5 | 20436 | 1041 |
| amp_main | 96.5 x 56.5 | 5461 | 193 |

![bgr_core](bgr_core.png)

![amp_main](amp_main.png)

## Not yet characterised

- The outputs do not hold 1 % from 0.5 V to VDD. The pin range within 1 % is 0.5 V to 1.2 V, set by the process corners at -40 C that only the design review swept. Up to 3.6 V at -40 C an output rises by up to 5.3 %, which a cascode of five small devices and about 2 uA of bias would reduce to about 1.4 %.
- TRIM_I leaves too little range for 4 sigma of the mismatch at fast_hot and slow_cold (doc/records.md, Mismatch samples).
- A 10 ms supply ramp stops the simulator at tt and slow_cold below 1.9 V of supply, and two of the 60 crossing runs stop on test-mode edges (doc/records.md).
- The remaining blocks (cmfb_amp, startup, bias, v2i_amp, v2i, sinks, tmux) are not drawn, so their figures carry only estimated wire loads.
- Noise, line regulation, compliance and the trim transfer were run with nominal devices only, and the model was fitted and compared with nominal devices only.
