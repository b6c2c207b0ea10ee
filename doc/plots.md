# Datasheet curves

The curves are simulations of the sign-off configuration at the tt corner, with amp_main and bgr_core from their extracted layouts and every other block from its schematic. They come from one run on 2026-12-26 of

    signoff sim signoff/bias.toml tc iout psr loops startup --corner tt -j 2 --out build/plots/runs

and scripts/plots.tcl drew each figure from the data files of that run (`make plots` does both). A searched trim code is the one that the testbench's own search picked at 27 C, and a fixed code is set in the testbench.

| figure | curve | testbench | runs | TRIM_V | TRIM_I |
|---|---|---|---|---|---|
| vref_temperature.png | VREF from -40 to 125 C | tc | 20 samples | 4 to 8, searched | 8, fixed |
| iout_temperature.png | IOUT0 to IOUT3 from -40 to 125 C, each held at 0.5 V | iout | 20 samples | 4 to 8, searched | 8 to 9, searched |
| psr.png | PSR of VREF from 10 Hz to 10 MHz | psr | nominal devices | 7, searched | 8, fixed |
| loop_gain.png | gain and phase of the Brokaw, common-mode and converter loops in normal mode, with each phase margin | loops | nominal devices | 8, fixed | 8, fixed |
| powerup.png | VREF and IOUT0 to IOUT3 during and after a 10 us supply ramp from 0 V | startup | 10 samples | 8, fixed | 8, fixed |

![vref_temperature](vref_temperature.png)

![iout_temperature](iout_temperature.png)

![psr](psr.png)

![loop_gain](loop_gain.png)

![powerup](powerup.png)
