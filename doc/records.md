# Records outside CI

This file is written by `make records` (scripts/records.tcl), which runs `signoff sim signoff/bias.toml` on schematics with nominal devices and reduces each run with the scripts under scripts/. It was last run on 2026-12-25. A failed run is listed with its reason.

| testbench | corner | condition | result |
|---|---|---|---|
| psr | slow_cold | searched code | code 7, -97.0361 dB at 100 Hz, -94.6378 dB at 1 kHz |
| psr | slow_cold | code 0000 | code 0, -84.4241 dB at 100 Hz, -84.3867 dB at 1 kHz |
| psr | slow_cold | code 1111 | code 15, -110.387 dB at 100 Hz, -109.236 dB at 1 kHz |
| tc | slow_cold | searched code | code 7, 15.4386 ppm/C |
| tc | slow_cold | code 0000 | code 0, 178.683 ppm/C |
| tc | slow_cold | code 1111 | code 15, 158.86 ppm/C |
| psr | fast_hot | searched code | code 8, -82.4939 dB at 100 Hz, -82.4715 dB at 1 kHz |
| psr | fast_hot | code 0000 | code 0, -79.7971 dB at 100 Hz, -79.7838 dB at 1 kHz |
| psr | fast_hot | code 1111 | code 15, -106.475 dB at 100 Hz, -105.335 dB at 1 kHz |
| tc | fast_hot | searched code | code 8, 21.9651 ppm/C |
| tc | fast_hot | code 0000 | code 0, 212.812 ppm/C |
| tc | fast_hot | code 1111 | code 15, 132.171 ppm/C |
| startup | slow_cold | 1 ms ramp | settles in 0 us, VCE at most 0.765378 V, reverse VBE at most 3.05582e-98 V, clamp at most 2.99974e-12 uA |
| startup | slow_cold | 1 us ramp | settles in 21.8512 us, VCE at most 0.821971 V, reverse VBE at most 3.05582e-98 V, clamp at most 9.06828e-11 uA |
| startup | fast_hot | 1 ms ramp | settles in 0 us, VCE at most 0.565129 V, reverse VBE at most -7.73959e-50 V, clamp at most 7.85435e-06 uA |
| startup | fast_hot | 1 us ramp | settles in 5.08003 us, VCE at most 0.666508 V, reverse VBE at most -7.73959e-50 V, clamp at most 0.000915504 uA |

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

Written by `make crossings` on 2026-12-25, which runs:

    signoff sim records/crossings.toml func psr loops startup events --corner ss_hot_2v7,ss_hot_3v6,ff_cold_2v7,ff_cold_3v6,ff_hot_2v7,ss_cold_3v6,ss_bcs_cold_2v7,ss_bcs_hot_3v6,ff_wcs_cold_2v7,ff_wcs_hot_3v6 -j 4 --out build/records/crossings

| figure | limit | ss_hot_2v7 | ss_hot_3v6 | ff_cold_2v7 | ff_cold_3v6 | ff_hot_2v7 | ss_cold_3v6 | ss_bcs_cold_2v7 | ss_bcs_hot_3v6 | ff_wcs_cold_2v7 | ff_wcs_hot_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| func.iout_err_pct | at most 5 | 1.311 | 1.291 | 1.244 | 1.239 | 0.5655 | 1.026 | 0.1676 | 0.6836 | 0.9076 | 1.166 |
| psr.psr_db | at most -60 | -78.41 | -86.86 | -87.03 | -97.54 | -75.3 | -104.1 | -85.54 | -81.86 | failed (1) | -87.98 |
| loops.pm_brokaw_deg | at least 50 | 74.66 | 74.02 | 66.77 | 66.18 | 68.78 | 71.98 | 67.83 | 69.27 | 71.48 | 72.85 |
| loops.pm_brokaw_test_deg | at least 50 | 75.07 | 74.42 | 67.19 | 66.59 | 69.21 | 72.36 | 68.28 | 69.71 | 71.84 | 73.22 |
| loops.pm_cmfb_deg | at least 50 | 82.89 | 83.28 | 83.25 | 83.47 | 83.09 | 83.44 | 83.14 | 83.35 | 83.27 | 83.36 |
| loops.pm_v2i_deg | at least 50 | 74.35 | 74.33 | 69.94 | 69.89 | 70.53 | 73.87 | 70.93 | 71.47 | 73.06 | 73.51 |
| loops.ugf_ratio | at least 10 | 253 | 256.3 | 205 | 208 | 202.4 | 261.5 | 200.6 | 200.4 | 263.8 | 262.8 |
| startup.settle_us | at most 50 | 13.09 | 9.261 | 12.13 | 8.029 | 9.108 | 12.93 | 16.77 | 7.564 | 15.04 | 7.99 |
| startup.vce_max_v | at most 1.5 | 0.5484 | 0.549 | 0.7555 | 0.7559 | 0.5374 | 0.7621 | 0.7553 | 0.5376 | 0.7619 | 0.5494 |
| events.vce_max_v | at most 1.5 | 0.6381 | 0.6381 | 0.8279 | failed (2) | 0.6156 | 0.8467 | 0.8309 | 0.6181 | 0.8432 | 0.6341 |

1. psr at ff_wcs_cold_2v7: Error: Transient op failed, timestep too small
2. events at ff_cold_3v6: doAnalyses: TRAN:  Timestep too small; time = 0.000200032, timestep = 2.5e-20: trouble with xdut.xcore.x245:npn13g2_nx_vbic-instance q.xdut.xcore.x245.qnpn13g2
