# Records outside CI

These records are simulations of the whole circuit that CI does not run, because they take hours. bgr_core and amp_main are simulated from their extracted layouts (make layout), and every other block from its schematic in ip/. They were written by `tclsh scripts/records.tcl --jobs 8`, the characteristics section by `make figures` and the crossings section by `make crossings`. Each section names the command that made it and the date of its run, and each figure names its run folder under the command's --out folder. A run that failed is listed with the first ngspice error or the testbench's own failure line from its run.log.

## Trim codes at the extremes

PSR and the box-method TC of VREF with TRIM_V held at 0000 and at 1111, beside the code that the 27 C search picks, with nominal devices. Run on 2026-12-26 with:

    signoff sim records/records.toml psr tc --corner slow_cold,fast_hot --samples 0 --at tvfix=-1,0,15 -j 8 --out build/records/codes

| testbench | corner | TRIM_V | result | run |
|---|---|---|---|---|
| psr | slow_cold | searched | code 6, -90.44 dB at 100 Hz, -89.68 dB at 1 kHz | psr/slow_cold_tvfix_-1.0 |
| psr | slow_cold | 0000 | code 0, -84.62 dB at 100 Hz, -84.57 dB at 1 kHz | psr/slow_cold_tvfix_0.0 |
| psr | slow_cold | 1111 | code 15, -126.2 dB at 100 Hz, -106.7 dB at 1 kHz | psr/slow_cold_tvfix_15.0 |
| tc | slow_cold | searched | code 6, 10.25 ppm/C | tc/slow_cold_tvfix_-1.0 |
| tc | slow_cold | 0000 | code 0, 141.9 ppm/C | tc/slow_cold_tvfix_0.0 |
| tc | slow_cold | 1111 | code 15, 180.9 ppm/C | tc/slow_cold_tvfix_15.0 |
| psr | fast_hot | searched | code 8, -82.85 dB at 100 Hz, -82.81 dB at 1 kHz | psr/fast_hot_tvfix_-1.0 |
| psr | fast_hot | 0000 | code 0, -80.21 dB at 100 Hz, -80.19 dB at 1 kHz | psr/fast_hot_tvfix_0.0 |
| psr | fast_hot | 1111 | code 15, -111 dB at 100 Hz, -105.2 dB at 1 kHz | psr/fast_hot_tvfix_15.0 |
| tc | fast_hot | searched | code 8, 11.84 ppm/C | tc/fast_hot_tvfix_-1.0 |
| tc | fast_hot | 0000 | code 0, 175.2 ppm/C | tc/fast_hot_tvfix_0.0 |
| tc | fast_hot | 1111 | code 15, 153.9 ppm/C | tc/fast_hot_tvfix_15.0 |

## Power-up ramps

The supply rises from 0 V to the corner's VDD in 100 ns, 10 us or 10 ms, with nominal devices. Settling is counted from the end of the ramp, into 1 % of the final VREF and output currents (scripts/settle.tcl). VBC is the largest base-collector forward voltage of Q1 and Q2. The 100 ns ramp is the fastest, and its VCE must stay at least 100 mV under the 1.5 V limit of the locked row. Its margin is 827 mV at tt, 738 mV at slow_cold, 962 mV at fast_hot. The margin is 100 mV or more at every corner run. Run on 2026-12-26 with:

    signoff sim records/records.toml startup --corner tt,slow_cold,fast_hot --samples 0 --at tramp=1e-7,1e-5,1e-2 -j 8 --out build/records/ramps

| corner | ramp | largest VCE (V) | margin under 1.5 V (mV) | largest VBC (V) | settling (us) | run |
|---|---|---|---|---|---|---|
| tt | 100 ns | 0.6731 | 827 | 0.1667 | 12.08 | startup/tt_tramp_1e-07 |
| tt | 10 us | 0.6731 | 827 | 0.1664 | 9.849 | startup/tt_tramp_1e-05 |
| tt | 10 ms | failed: doAnalyses: TRAN:  Timestep too small; time = 0.0037928, timestep = 1.25e-17: trouble with xdut.xcore.x245:npn13g2_nx_vbic-instance q.xdut.xcore.x245.qnpn13g2 |  |  |  | startup/tt_tramp_0.01 |
| slow_cold | 100 ns | 0.7617 | 738 | 0.1177 | 21.88 | startup/slow_cold_tramp_1e-07 |
| slow_cold | 10 us | 0.7617 | 738 | 0.1168 | 19.96 | startup/slow_cold_tramp_1e-05 |
| slow_cold | 10 ms | failed: doAnalyses: TRAN:  Timestep too small; time = 0.0068928, timestep = 1.25e-17: trouble with xdut.xcore.x245:npn13g2_nx_vbic-instance q.xdut.xcore.x245.qnpn13g2 |  |  |  | startup/slow_cold_tramp_0.01 |
| fast_hot | 100 ns | 0.5381 | 962 | 0.2117 | 8.833 | startup/fast_hot_tramp_1e-07 |
| fast_hot | 10 us | 0.5381 | 962 | 0.2109 | 6.426 | startup/fast_hot_tramp_1e-05 |
| fast_hot | 10 ms | 0.54 | 960 | 0.4815 | 0 | startup/fast_hot_tramp_0.01 |

## Device currents in the core

benches/core_records.sp reads device currents inside bgr_core on the schematic, with nominal devices: the largest clamp current and reverse base-emitter voltage during a 10 us power-up, the largest clamp current over a -40 to 125 C sweep, and the MPA to MPB current ratio at 25 C. Run on 2026-12-26 with:

    signoff sim records/records.toml core_records --corner tt,slow_cold,fast_hot --schematic -j 8 --out build/records/core

| corner | clamp at power-up (uA) | reverse VBE at power-up (V) | clamp over temperature (uA) | MPA/MPB at 25 C | run |
|---|---|---|---|---|---|
| tt | 1.872e-08 | -1.709e-54 | 3.694e-06 | 1.0000 | core_records/tt |
| slow_cold | 4.632e-12 | -1.251e-95 | 1.375e-06 | 1.0000 | core_records/slow_cold |
| fast_hot | 1.02e-05 | -2.943e-44 | 1.068e-05 | 1.0000 | core_records/fast_hot |

## Mismatch samples

tc, iout, pad and startup with 50 mismatch samples at each corner, each sample trimmed at 27 C as on the tester. The draw is seed 1729, the project's own, so these samples are not those of the sign-off rows. Settling is counted from the end of the 10 us ramp. The worst value is judged against the limit of the locked row, and the sigma is that of the samples (n - 1). Run on 2026-12-26 with:

    signoff sim records/records.toml tc iout pad startup --corner tt,slow_cold,fast_hot --samples 50 --seed 1729 -j 8 --out build/records/samples

Runs are in build/records/samples/spec/BENCH/CORNER_sample_SEED, and the values behind each line in build/records/samples/values.

| figure | corner | limit | samples with a figure | worst | mean | sigma |
|---|---|---|---|---|---|---|
| tc.tc_ppm | tt | at most 60 | 50 of 50 | 13.51 | 9.727 | 1.821 |
| tc.tc_ppm | slow_cold | at most 60 | 50 of 50 | 15.37 | 9.475 | 1.921 |
| tc.tc_ppm | fast_hot | at most 60 | 50 of 50 | 15.57 | 10.87 | 2.061 |
| iout.err_pct | tt | at most 5 | 50 of 50 | 1.797 | 1.02 | 0.3693 |
| iout.err_pct | slow_cold | at most 5 | 50 of 50 | 1.907 | 1.153 | 0.369 |
| iout.err_pct | fast_hot | at most 5 | 50 of 50 | 2.003 | 1.061 | 0.351 |
| pad.err_pct | tt | at most 2 | 50 of 50 | 0.8615 | 0.4513 | 0.1812 |
| pad.err_pct | slow_cold | at most 2 | 50 of 50 | 0.896 | 0.4696 | 0.1968 |
| pad.err_pct | fast_hot | at most 2 | 50 of 50 | 0.7911 | 0.3921 | 0.1518 |
| startup.settle_us | tt | at most 50 | 50 of 50 | 10.25 | 9.857 | 0.17 |
| startup.settle_us | slow_cold | at most 50 | 50 of 50 | 20.84 | 19.98 | 0.3831 |
| startup.settle_us | fast_hot | at most 50 | 50 of 50 | 6.586 | 6.43 | 0.06587 |
| startup.vce_max_v | tt | at most 1.5 | 50 of 50 | 0.722 | 0.6809 | 0.01175 |
| startup.vce_max_v | slow_cold | at most 1.5 | 50 of 50 | 0.8085 | 0.7693 | 0.01128 |
| startup.vce_max_v | fast_hot | at most 1.5 | 50 of 50 | 0.5875 | 0.5454 | 0.01205 |

### Samples without a figure

Every sample gave every figure.

### Trim codes

A code range is usable when the mean +- 4 sigma of the chosen codes lies inside 0 to 15.

| code | testbench | corner | samples | mean | sigma | lowest | highest | mean +- 4 sigma | inside 0 to 15 |
|---|---|---|---|---|---|---|---|---|---|
| trim_v_code | tc | tt | 50 of 50 | 7.26 | 1.242 | 4 | 10 | 2.291 to 12.23 | yes |
| trim_v_code | tc | slow_cold | 50 of 50 | 6.28 | 1.213 | 3 | 9 | 1.429 to 11.13 | yes |
| trim_v_code | tc | fast_hot | 50 of 50 | 7.64 | 1.174 | 5 | 11 | 2.945 to 12.34 | yes |
| trim_v_code | iout | tt | 50 of 50 | 7.26 | 1.242 | 4 | 10 | 2.291 to 12.23 | yes |
| trim_v_code | iout | slow_cold | 50 of 50 | 6.28 | 1.213 | 3 | 9 | 1.429 to 11.13 | yes |
| trim_v_code | iout | fast_hot | 50 of 50 | 7.64 | 1.174 | 5 | 11 | 2.945 to 12.34 | yes |
| trim_i_code | iout | tt | 50 of 50 | 8.04 | 0.2828 | 7 | 9 | 6.909 to 9.171 | yes |
| trim_i_code | iout | slow_cold | 50 of 50 | 13.38 | 0.4903 | 13 | 14 | 11.42 to 15.34 | no |
| trim_i_code | iout | fast_hot | 50 of 50 | 1.68 | 0.4712 | 1 | 2 | -0.2048 to 3.565 | no |
| trim_v_code | pad | tt | 50 of 50 | 7.26 | 1.242 | 4 | 10 | 2.291 to 12.23 | yes |
| trim_v_code | pad | slow_cold | 50 of 50 | 6.28 | 1.213 | 3 | 9 | 1.429 to 11.13 | yes |
| trim_v_code | pad | fast_hot | 50 of 50 | 7.64 | 1.174 | 5 | 11 | 2.945 to 12.34 | yes |
| trim_i_code | pad | tt | 50 of 50 | 8.04 | 0.2828 | 7 | 9 | 6.909 to 9.171 | yes |
| trim_i_code | pad | slow_cold | 50 of 50 | 13.38 | 0.4903 | 13 | 14 | 11.42 to 15.34 | no |
| trim_i_code | pad | fast_hot | 50 of 50 | 1.68 | 0.4712 | 1 | 2 | -0.2048 to 3.565 | no |

## Characteristics

Characteristics of the trimmed circuit that no row of the specification covers, each from a testbench of its own, run once at each corner with nominal devices. Written by `tclsh scripts/records.tcl figures --jobs 6` on 2026-12-26, which runs:

    signoff sim records/records.toml compliance line noise trims --corner tt,slow_cold,fast_hot --samples 0 -j 6 --out build/records/figures

### Output compliance

Both trims are searched at 27 C as on the tester. Then, in normal mode at the corner's temperature, each output is swept from 0.5 V to VDD by its holding source in 10 mV steps, with the other three held at 0.5 V. The deviation is the largest distance of the output current from its own current at 0.5 V, and the last column is the highest voltage up to which all four stay within 1 % of it, interpolated between steps. Voltages are those of the holding source, which sits 2 mV above the pin behind the 100 ohm line. The outputs stay within 1 % only up to 1.37 V at tt, 1.25 V at slow_cold, 1.61 V at fast_hot, so they do not hold 1 % over the pin range of 0.5 V to VDD there.

| corner | VDD, temperature | TRIM_V, TRIM_I | IOUT0 deviation (%) | IOUT1 deviation (%) | IOUT2 deviation (%) | IOUT3 deviation (%) | within 1 % up to (V) | run |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 V, 27 C | 7, 8 | 3.392 | 3.392 | 3.392 | 3.392 | 1.37 | compliance/tt |
| slow_cold | 2.7 V, -40 C | 6, 13 | 2.199 | 2.199 | 2.199 | 2.199 | 1.25 | compliance/slow_cold |
| fast_hot | 3.6 V, 125 C | 8, 1 | 4.4 | 4.4 | 4.4 | 4.4 | 1.61 | compliance/fast_hot |

### Line regulation

After both trims at 27 C, VDD is swept from 2.7 to 3.6 V in 50 mV steps in normal mode at the corner's temperature, with the outputs at 0.5 V. Each figure is the spread over the sweep (largest minus smallest value) divided by 0.9 V, for VREF in mV/V and relative to its mean in ppm/V, and for the outputs relative to each output's mean, the worst of the four.

| corner | VDD, temperature | TRIM_V, TRIM_I | VREF (mV/V) | VREF (ppm/V) | outputs (%/V) | run |
|---|---|---|---|---|---|---|
| tt | 3.3 V, 27 C | 7, 8 | 0.01798 | 17.25 | 0.007579 | line/tt |
| slow_cold | 2.7 V, -40 C | 6, 13 | 0.01618 | 15.55 | 0.02131 | line/slow_cold |
| fast_hot | 3.6 V, 125 C | 8, 1 | 0.1141 | 109.1 | 0.005274 | line/fast_hot |

### Noise of VREF

After the TRIM_V search at 27 C, .noise runs on VREF in normal mode at the corner's temperature, from 0.1 Hz to 100 kHz at 10 points a decade. ngspice's per-device totals are wrong for the kit's OSDI devices, so scripts/noise.tcl sums the noise sources of every device in V^2/Hz, integrates the sum over each band as a power law between points, and checks it against ngspice's own output spectrum to 1 %. A fully-on high-voltage switch can be given a negative thermal density by some models, which would lower the sum, and the closed TRIM_V switches in R1's current path are such devices. Sources below zero are therefore counted, and their band noise is shown. No source of any device had a negative density at tt, slow_cold, fast_hot, so the sums hold no negative part.

| corner | VDD, temperature | TRIM_V | 0.1 to 10 Hz (uV rms) | 10 Hz to 100 kHz (uV rms) | 1 kHz (nV/sqrt(Hz)) | sources below zero | their part, both bands (uV rms) | run |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 V, 27 C | 7 | 13.61 | 41.58 | 183.4 | 0 | 0, 0 | noise/tt |
| slow_cold | 2.7 V, -40 C | 6 | 10.96 | 37.28 | 156.6 | 0 | 0, 0 | noise/slow_cold |
| fast_hot | 3.6 V, 125 C | 8 | 17.75 | 47.36 | 222.6 | 0 | 0, 0 | noise/fast_hot |

### Trim transfer

Both trims are searched at 27 C at the corner's process and supply. Then VREF is read on the pin in test mode for every TRIM_V code, with TRIM_I at its searched code, and the mean of the four outputs is read in normal mode for every TRIM_I code, with TRIM_V at its searched code. Steps are counted in the direction of the whole range, so a smallest step below zero would be a code that moves backwards. The mean TRIM_I step is the constant step that spans the range, and each TRIM_I step is relative to the current before it.

| corner | TRIM_V code | VREF on the pin (mV) | code 0 to 15 (mV) | mean step (mV) | largest step (mV) | smallest step (mV) | run |
|---|---|---|---|---|---|---|---|
| tt | 7 | 1040.9 | 97.34 | 6.489 | 6.703 | 6.42 | trims/tt |
| slow_cold | 6 | 1039.9 | 97.29 | 6.486 | 6.719 | 6.41 | trims/slow_cold |
| fast_hot | 8 | 1044.4 | 97.32 | 6.488 | 6.699 | 6.42 | trims/fast_hot |

| corner | TRIM_I code | output current (uA) | code 0 (%) | code 15 (%) | mean step (%) | largest step (%) | smallest step (%) | run |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 19.98 | -11.96 | 13.61 | 1.714 | 1.935 | 1.483 | trims/tt |
| slow_cold | 13 | 19.84 | -19.43 | 3.886 | 1.709 | 1.926 | 1.475 | trims/slow_cold |
| fast_hot | 1 | 19.88 | -1.466 | 27.25 | 1.72 | 1.943 | 1.488 | trims/fast_hot |

## Crossings

The crossings of the specification's ranges of process, supply and temperature that the three corners of the sign-off leave out, run once with nominal devices. Passive devices follow the transistors, except in the four corners that pair skewed transistors with the other extreme of rppd, cap_cmim and npn13G2. Each value is judged against the limit of the matching locked row, and a failed run is numbered and given with its reason below the table.

| corner | MOS | res, cap, hbt | VDD (V) | temperature (C) |
|---|---|---|---|---|
| ss_hot_2v7 | ss | wcs, wcs, wcs | 2.7 | 125 |
| ss_hot_3v6 | ss | wcs, wcs, wcs | 3.6 | 125 |
| ff_cold_2v7 | ff | bcs, bcs, bcs | 2.7 | -40 |
| ff_cold_3v6 | ff | bcs, bcs, bcs | 3.6 | -40 |
| ff_hot_2v7 | ff | bcs, bcs, bcs | 2.7 | 125 |
| ss_cold_3v6 | ss | wcs, wcs, wcs | 3.6 | -40 |
| ss_bcs_cold_2v7 | ss | bcs, bcs, bcs | 2.7 | -40 |
| ss_bcs_hot_3v6 | ss | bcs, bcs, bcs | 3.6 | 125 |
| ff_wcs_cold_2v7 | ff | wcs, wcs, wcs | 2.7 | -40 |
| ff_wcs_hot_3v6 | ff | wcs, wcs, wcs | 3.6 | 125 |

Written by `tclsh scripts/records.tcl crossings --jobs 4` on 2026-12-26, which runs:

    signoff sim records/crossings.toml func psr pad loops startup events --corner ss_hot_2v7,ss_hot_3v6,ff_cold_2v7,ff_cold_3v6,ff_hot_2v7,ss_cold_3v6,ss_bcs_cold_2v7,ss_bcs_hot_3v6,ff_wcs_cold_2v7,ff_wcs_hot_3v6 -j 4 --out build/records/crossings

| figure | limit | ss_hot_2v7 | ss_hot_3v6 | ff_cold_2v7 | ff_cold_3v6 | ff_hot_2v7 | ss_cold_3v6 | ss_bcs_cold_2v7 | ss_bcs_hot_3v6 | ff_wcs_cold_2v7 | ff_wcs_hot_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| func.iout_err_pct | at most 5 | 1.311 | 1.291 | 1.244 | 1.239 | 0.5655 | 1.026 | 0.1676 | 0.6836 | 0.9076 | 1.166 |
| psr.psr_db | at most -60 | -78.41 | -86.86 | -87.03 | -97.54 | -75.3 | -104.1 | -85.54 | -81.86 | -91.99 | -87.98 |
| pad.err_pct | at most 2 | 0.04211 | 0.09576 | 0.02646 | 0.09478 | 0.08482 | 0.1367 | 0.02776 | 0.08503 | 0.03117 | 0.1012 |
| loops.pm_brokaw_deg | at least 50 | 74.66 | 74.02 | 66.77 | 66.18 | 68.78 | 71.98 | 67.83 | 69.27 | 71.48 | 72.85 |
| loops.pm_brokaw_test_deg | at least 50 | 75.07 | 74.42 | 67.19 | 66.59 | 69.21 | 72.36 | 68.28 | 69.71 | 71.84 | 73.22 |
| loops.pm_cmfb_deg | at least 50 | 82.89 | 83.28 | 83.25 | 83.47 | 83.09 | 83.44 | 83.14 | 83.35 | 83.27 | 83.36 |
| loops.pm_v2i_deg | at least 50 | 74.35 | 74.33 | 69.94 | 69.89 | 70.53 | 73.87 | 70.93 | 71.47 | 73.06 | 73.51 |
| loops.ugf_ratio | at least 10 | 253 | 256.3 | 205 | 208 | 202.4 | 261.5 | 200.6 | 200.4 | 263.8 | 262.8 |
| startup.settle_us | at most 50 | 13.09 | 9.261 | 12.13 | 8.029 | 9.108 | 12.93 | 16.77 | 7.564 | 15.04 | 7.99 |
| startup.vce_max_v | at most 1.5 | 0.5484 | 0.549 | 0.7555 | 0.7559 | 0.5374 | 0.7621 | 0.7553 | 0.5376 | 0.7619 | 0.5494 |
| events.vce_max_v | at most 1.5 | failed (1) | 0.6381 | failed (2) | 0.8275 | 0.6156 | 0.8467 | 0.8309 | 0.6181 | 0.8432 | 0.6341 |

1. events at ss_hot_2v7: doAnalyses: TRAN:  Timestep too small; time = 0.000200084, timestep = 2.5e-20: trouble with xdut.xcore.x146:npn13g2_nx_vbic-instance q.xdut.xcore.x146.qnpn13g2
2. events at ff_cold_2v7: doAnalyses: TRAN:  Timestep too small; time = 0.000300005, timestep = 2.5e-20: trouble with xdut.xcore.x245:npn13g2_nx_vbic-instance q.xdut.xcore.x245.qnpn13g2
