# Timing

This page gives the Newton tolerance, solver and transient step that every simulation uses, why the tolerance is tighter than ngspice's default, the study of ngspice's truncation tolerance, the simulation rates of the extracted driver and block at those settings, the projection of a whole sign-off, and the time of CI on 8 and 2 cores. Every figure names the run that made it. The runs were made from 2026-12-22 to 2026-12-25 on a machine with 8 usable cores, one ngspice thread a run, on the schematic of the commit that carries this page (MD of 18 fingers of 71.1 um, and VGB driven by the unity-gain buffer that the starting-sizes page describes). The first tolerance deck below models the coupling and gate feed of the first sizes on its own.

## Shared settings

You find the settings in `signoff/simulation.toml`. The sign-off configuration includes that file, so its `[spice]` options reach every bench, and `inura run` and the other `inura` commands read the same file.

| Setting | Value |
|---|---|
| Newton tolerance | reltol 1e-4 |
| Solver | KLU |
| Transient step and largest step | 13.02 ps, one 32nd of the 2.4 GHz carrier period |

A deck writes its transients as `tran $tran_step STOP 0 $tran_step`, since the settings file sets `tran_step` in ngspice's start-up lines. A deck that runs without the file fails on the unknown variable instead of running at another step. The test suite checks that every deck under `doc/` and `benches/` uses that form, and that a deck run through `inura run` sees the file's tolerance, solver and step. The two decks that reproduce the tolerance error set their own tolerance and step.

## The tolerance error

At ngspice's default reltol of 1e-3, each Newton solution is accepted once every branch current has moved by less than a thousandth of its size. The gate of MD carries about 10 mA of displacement current at the top level, so each time point can leave a current error of some microamperes at the gate node. That node is held at DC only through its gate feed, so it integrates these errors into a shift of its DC level, and more time points a period add more error. Node A is held at DC only through R1 too, and so was VGB before the buffer drove it. The shift therefore grows with a finer step at the default tolerance, and it goes away with a tighter tolerance.

The two decks below set their own tolerance and step and take the shared solver, KLU. `inura run doc/tolerance_driver.sp` shows the error on the driver alone, with CC of 4 pF and RG of 10 kohm as at the first sizes. The 50 ohm port drives the gate through the series match and CC, VGB is forced at 0.79 V behind RG, and the gate swings about 0.40 V. The figures are read over the last 20 carrier cycles of 0.5 us at tt.

| reltol | Steps a period | Gate DC above VGB (mV) | Mean drain current (mA) | Transient iterations |
|---|---|---|---|---|
| 1e-3 | 16 | 4.6 | 20.24 | 57,615 |
| 1e-3 | 32 | 20.2 | 20.98 | 107,943 |
| 1e-3 | 64 | 80.4 | 23.76 | 190,186 |
| 1e-5 | 16 | 0.67 | 20.11 | 248,236 |
| 1e-5 | 32 | 0.59 | 20.11 | 250,222 |
| 1e-5 | 64 | 0.35 | 20.10 | 259,222 |

At reltol 1e-5 the gate sits less than 0.7 mV above VGB at every step. That small rest fits a DC gate current near 50 nA in RG, which this page did not simulate on its own.

`inura run doc/tolerance_block.sp` shows the error in the block. An ideal source drives RF_IN at the starting-sizes top level of 0.6 V for 1.2 us and then 6 dB above it until 2 us, at 16 steps a period and tt.

| reltol | VGB at the top level (V) | VGB 6 dB above the top (V) | Transient iterations |
|---|---|---|---|
| 1e-3 | 0.7784 | 0.7908 | 273,579 |
| 1e-5 | 0.7777 | 0.7900 | 1,499,049 |

The default tolerance lifts VGB by 0.6 mV at the top level and by 0.8 mV 6 dB above it. On the first block, where VGB was held only through R2 and R3 and the top level was 0.49 V, the same deck gave 0.7790 V against 0.7688 V and 0.8123 V against 0.7927 V, lifts of 10.1 and 19.6 mV. The buffer drives VGB from a low impedance, so VGB no longer gathers the error. This page did not repeat the driver deck with the new gate feed. The design review found 0.782 V against 0.768 V and 0.824 V against 0.793 V on the driver of 128 fingers, and the lift of VGB above the upper clamp that the first starting-sizes check reported was this error.

## Choosing the tolerance and step

`make converge` runs `inura converge`. It runs the block at code 4 with the 50 ohm port, the series match of 5.40 nH, the ideal choke and the 11 ohm load, at tt, ss and ff. The port holds the top level for 1.2 us and then 6 dB more until 2 us. Each pair of tolerance and steps a period is compared with the reference of reltol 1e-5 at 64 steps a period, over the last 20 carrier cycles of both levels. A pair agrees when cycle-averaged VGB is within 1 mV, the mean drain current within 1%, the residue within 0.2 mV and the peak stress within 5 mV, at both levels and every corner. The command picks the agreeing pair with the fewest transient iterations over the three corners. The study runs with ngspice's default solver, so that the solver is compared on its own afterwards.

The table below is the output of that run, with each figure given as tt / ss / ff.

| reltol | steps a period | VGB (mV) | drain current (%) | residue (mV) | stress (mV) | iterations, tt + ss + ff | agrees |
|---|---|---|---|---|---|---|---|
| 1e-05 | 64 | reference | reference | reference | reference | 4359010 | |
| 0.001 | 8 | 5.46 / 2.71 / 7.75 | 1.56 / 1.11 / 1.96 | 0.106 / 0.097 / 0.169 | 14.4 / 11.3 / 15.7 | 659686 | no, tt, ss, ff |
| 0.001 | 10 | 4.20 / 2.08 / 5.94 | 1.22 / 0.88 / 1.50 | 0.099 / 0.051 / 0.127 | 21.4 / 14.7 / 21.3 | 670603 | no, tt, ss, ff |
| 0.001 | 12 | 2.26 / 1.32 / 3.40 | 0.65 / 0.58 / 0.86 | 0.106 / 0.042 / 0.095 | 18.8 / 22.8 / 13.8 | 722963 | no, tt, ss, ff |
| 0.001 | 16 | 2.04 / 2.16 / 1.19 | 0.38 / 0.31 / 0.28 | 0.065 / 0.035 / 0.075 | 8.8 / 9.1 / 4.2 | 840054 | no, tt, ss, ff |
| 0.001 | 24 | 0.77 / 1.54 / 1.30 | 0.09 / 0.30 / 0.33 | 0.023 / 0.019 / 0.030 | 1.6 / 2.8 / 2.8 | 1103802 | no, ss, ff |
| 0.001 | 32 | 1.23 / 1.01 / 1.45 | 0.33 / 0.24 / 0.43 | 0.011 / 0.007 / 0.019 | 1.7 / 0.6 / 1.8 | 1426129 | no, tt, ss, ff |
| 0.0001 | 8 | 0.45 / 0.20 / 0.70 | 0.13 / 0.13 / 0.18 | 0.012 / 0.008 / 0.016 | 1.5 / 1.2 / 1.5 | 2102576 | yes |
| 0.0001 | 10 | 0.45 / 0.20 / 0.70 | 0.13 / 0.13 / 0.18 | 0.012 / 0.008 / 0.016 | 1.5 / 1.2 / 1.5 | 2103280 | yes |
| 0.0001 | 12 | 0.45 / 0.20 / 0.70 | 0.13 / 0.13 / 0.18 | 0.012 / 0.008 / 0.017 | 1.5 / 1.2 / 1.5 | 2101716 | yes |
| 0.0001 | 16 | 0.45 / 0.20 / 0.70 | 0.13 / 0.13 / 0.18 | 0.012 / 0.008 / 0.016 | 1.5 / 1.2 / 1.5 | 2101468 | yes |
| 0.0001 | 24 | 0.41 / 0.18 / 0.60 | 0.11 / 0.12 / 0.15 | 0.009 / 0.009 / 0.012 | 1.4 / 0.9 / 1.3 | 1921626 | yes |
| 0.0001 | 32 | 0.21 / 0.08 / 0.32 | 0.06 / 0.09 / 0.08 | 0.009 / 0.005 / 0.010 | 1.0 / 0.5 / 0.7 | 1897909 | yes, chosen |
| 3e-05 | 8 | 0.13 / 0.04 / 0.20 | 0.04 / 0.04 / 0.05 | 0.003 / 0.003 / 0.003 | 0.4 / 0.5 / 0.4 | 3370410 | yes |
| 3e-05 | 10 | 0.13 / 0.04 / 0.20 | 0.04 / 0.04 / 0.05 | 0.003 / 0.003 / 0.003 | 0.4 / 0.5 / 0.7 | 3370848 | yes |
| 3e-05 | 12 | 0.13 / 0.04 / 0.20 | 0.04 / 0.04 / 0.05 | 0.003 / 0.003 / 0.004 | 0.4 / 0.5 / 0.8 | 3370643 | yes |
| 3e-05 | 16 | 0.13 / 0.04 / 0.20 | 0.04 / 0.04 / 0.05 | 0.003 / 0.003 / 0.003 | 0.4 / 0.5 / 0.7 | 3370988 | yes |
| 3e-05 | 24 | 0.13 / 0.04 / 0.20 | 0.04 / 0.04 / 0.05 | 0.003 / 0.003 / 0.003 | 0.4 / 0.5 / 0.4 | 3370775 | yes |
| 3e-05 | 32 | 0.13 / 0.04 / 0.21 | 0.04 / 0.04 / 0.05 | 0.003 / 0.003 / 0.003 | 0.4 / 0.4 / 0.4 | 3253084 | yes |

Every pair at reltol 1e-3 misses, by up to 7.75 mV of VGB, 1.96% of drain current or 22.8 mV of peak stress. Every pair at reltol 1e-4 agrees, with VGB within 0.70 mV of the reference, and 32 steps a period cost least. The step there is held by ngspice's truncation-error control rather than by the largest step, so the iterations differ by about 10% from 8 to 32 steps a period. The chosen pair costs 2.3 times the iterations of the default tolerance at 16 steps a period, and 0.58 times those of reltol 3e-5 at the same step.

On the first block, where VGB was held only through R2 and R3, every pair at reltol 1e-4 missed by 1.2 to 2.1 mV of VGB at tt and ff, and the study chose reltol 3e-5 at 32 steps a period. The buffer now drives VGB from a low impedance, so VGB no longer gathers the tolerance error, and the shared settings take reltol 1e-4.

## The truncation tolerance

ngspice's truncation tolerance, trtol, scales the local error that the step control allows, and the shared settings leave it at ngspice's default of 7. `make converge-staircase` runs `inura converge --staircase`, which checks whether a looser trtol with a larger step could halve every transient. It runs the tracking bench's staircase alone on the block's schematic, at the best code of the characterisation's code sweep at each corner (code 2 at tt, 4 at ss and 0 at ff), with the nominal die's meeting powers from `benches/characterisation.toml`. Each candidate pairs 8, 12, 16, 24 or 32 steps a period with trtol 7, 14, 28 or 56, at reltol 1e-4 and with KLU. The reference runs at reltol 1e-5, 64 steps a period and trtol 7, with every hold 40/3 times longer, so that a level lasts 2 us.

A candidate agrees under the rules of the study above, applied to every hold of the staircase and the hold 6 dB above the top among them. Cycle-averaged VGB must lie within 1 mV of the reference, the mean drain current within 1%, the residue within 0.2 mV and the peak stress within 5 mV, and every hold must settle by the post script's 0.5 mV rule. The command picks the agreeing candidate with the fewest transient iterations over the three corners. It also prints the stress at the top level alone, where the stress row reads it, and the tracking error's distance from the reference's, which the rule does not use.

The run of 2026-12-24 ended with "no candidate agrees with the reference at every corner" before it printed its table. The table below was then printed by the command's own table function from that run's folders, and the command now prints it in that case too. Each figure is given as tt / ss / ff.

| steps a period | trtol | VGB (mV) | drain current (%) | residue (mV) | stress (mV) | stress at the top (mV) | tracking error (mV) | iterations, tt + ss + ff | time points | agrees |
|---|---|---|---|---|---|---|---|---|---|---|
| 64, reltol 1e-05, long holds | 7 | reference | reference | reference | reference | reference | 25.36 / 26.64 / 26.74 | 66715416 | 21387025 | |
| 8 | 7 | 0.21 / 0.19 / 0.19 | 0.11 / 0.12 / 0.09 | 0.004 / 0.004 / 0.008 | 10.9 / 11.9 / 9.9 | 5.7 / 6.4 / 2.8 | 0.00 / 0.01 / 0.08 | 2166347 | 658957 | no, tt, ss, ff |
| 8 | 14 | 0.53 / 0.42 / 0.26 | 0.07 / 0.08 / 0.05 | 0.011 / 0.009 / 0.016 | 19.6 / 20.9 / 30.5 | 9.5 / 10.9 / 3.3 | 0.07 / 0.05 / 0.13 | 1608556 | 471455 | no, tt, ss, ff |
| 8 | 28 | 1.13 / 1.49 / 0.99 | 0.31 / 0.43 / 0.31 | 0.025 / 0.015 / 0.031 | 59.4 / 58.7 / 45.8 | 10.2 / 28.2 / 0.9 | 0.25 / 0.25 / 0.05 | 1166772 | 331986 | no, tt, ss, ff |
| 8 | 56 | 5.16 / 4.52 / 4.19 | 1.60 / 1.52 / 1.50 | 0.078 / 0.068 / 0.114 | 134.2 / 123.4 / 131.4 | 11.3 / 27.3 / 5.7 | 0.91 / 0.52 / 0.52 | 790643 | 215402 | no, tt, ss, ff |
| 12 | 7 | 0.21 / 0.19 / 0.19 | 0.11 / 0.12 / 0.08 | 0.004 / 0.005 / 0.007 | 10.6 / 11.9 / 9.9 | 5.7 / 6.6 / 2.8 | 0.00 / 0.01 / 0.08 | 2165780 | 658825 | no, tt, ss, ff |
| 12 | 14 | 0.52 / 0.33 / 0.26 | 0.08 / 0.07 / 0.06 | 0.014 / 0.007 / 0.016 | 21.8 / 23.1 / 24.6 | 12.9 / 12.2 / 3.2 | 0.07 / 0.05 / 0.14 | 1606168 | 470286 | no, tt, ss, ff |
| 12 | 28 | 1.20 / 1.33 / 0.94 | 0.33 / 0.51 / 0.29 | 0.057 / 0.015 / 0.025 | 45.8 / 45.1 / 51.6 | 10.6 / 36.1 / 2.1 | 0.26 / 0.30 / 0.10 | 1077985 | 303217 | no, tt, ss, ff |
| 12 | 56 | 2.11 / 1.86 / 2.11 | 0.59 / 0.64 / 0.51 | 0.085 / 0.038 / 0.055 | 161.6 / 130.6 / 130.0 | 10.0 / 42.9 / 0.3 | 0.34 / 0.37 / 0.81 | 811375 | 220433 | no, tt, ss, ff |
| 16 | 7 | 0.21 / 0.19 / 0.19 | 0.11 / 0.12 / 0.08 | 0.005 / 0.005 / 0.007 | 11.0 / 11.9 / 9.8 | 5.6 / 7.6 / 2.8 | 0.00 / 0.01 / 0.09 | 2162815 | 658390 | no, tt, ss, ff |
| 16 | 14 | 0.44 / 0.48 / 0.49 | 0.08 / 0.09 / 0.08 | 0.016 / 0.006 / 0.015 | 21.6 / 23.4 / 31.9 | 10.0 / 14.0 / 3.5 | 0.06 / 0.08 / 0.09 | 1532369 | 448353 | no, tt, ss, ff |
| 16 | 28 | 0.88 / 0.88 / 0.81 | 0.22 / 0.28 / 0.23 | 0.022 / 0.013 / 0.036 | 55.8 / 49.9 / 57.7 | 9.9 / 32.6 / 2.1 | 0.16 / 0.18 / 0.24 | 1080778 | 303216 | no, tt, ss, ff |
| 16 | 56 | 0.89 / 0.89 / 0.79 | 0.22 / 0.28 / 0.23 | 0.041 / 0.030 / 0.048 | 146.5 / 111.0 / 107.1 | 11.3 / 36.7 / 4.4 | 0.16 / 0.18 / 0.34 | 1023175 | 285004 | no, tt, ss, ff |
| 24 | 7 | 0.19 / 0.19 / 0.18 | 0.10 / 0.12 / 0.08 | 0.005 / 0.005 / 0.012 | 10.7 / 11.5 / 9.7 | 5.5 / 8.6 / 2.9 | 0.01 / 0.02 / 0.05 | 1963137 | 602342 | no, tt, ss, ff |
| 24 | 14 | 0.25 / 0.25 / 0.28 | 0.05 / 0.07 / 0.07 | 0.009 / 0.005 / 0.011 | 24.0 / 20.8 / 20.1 | 8.7 / 11.0 / 3.1 | 0.04 / 0.04 / 0.10 | 1522963 | 456297 | no, tt, ss, ff |
| 24 | 28 | 0.31 / 0.23 / 0.21 | 0.08 / 0.10 / 0.04 | 0.028 / 0.011 / 0.030 | 45.9 / 45.0 / 47.6 | 10.0 / 20.4 / 3.1 | 0.04 / 0.04 / 0.09 | 1420916 | 425460 | no, tt, ss, ff |
| 24 | 56 | 0.25 / 0.23 / 0.19 | 0.12 / 0.22 / 0.06 | 0.026 / 0.019 / 0.046 | 95.8 / 87.2 / 101.2 | 10.0 / 23.1 / 3.2 | 0.04 / 0.05 / 0.11 | 1396692 | 417923 | no, tt, ss, ff |
| 32 | 7 | 0.18 / 0.23 / 0.20 | 0.10 / 0.13 / 0.10 | 0.008 / 0.003 / 0.005 | 11.2 / 11.4 / 10.4 | 8.1 / 9.7 / 2.2 | 0.01 / 0.01 / 0.04 | 1954577 | 613608 | no, tt, ss, ff |
| 32 | 14 | 0.31 / 0.17 / 0.16 | 0.13 / 0.11 / 0.10 | 0.010 / 0.003 / 0.012 | 19.3 / 19.8 / 26.1 | 6.9 / 9.1 / 2.6 | 0.01 / 0.02 / 0.04 | 1827617 | 573123 | no, tt, ss, ff |
| 32 | 28 | 0.22 / 0.17 / 0.10 | 0.16 / 0.19 / 0.09 | 0.010 / 0.008 / 0.017 | 38.1 / 41.9 / 52.9 | 5.4 / 9.8 / 2.8 | 0.01 / 0.01 / 0.04 | 1783181 | 559524 | no, tt, ss, ff |
| 32 | 56 | 0.10 / 0.28 / 0.07 | 0.17 / 0.25 / 0.12 | 0.013 / 0.011 / 0.020 | 58.1 / 70.7 / 55.6 | 6.3 / 11.3 / 2.2 | 0.01 / 0.01 / 0.06 | 1763698 | 552995 | no, tt, ss, ff |

No candidate agrees, so the shared settings stay at reltol 1e-4, 32 steps a period and trtol 7. Every candidate misses the peak stress rule, today's settings too. The candidates at 8 and 12 steps a period with trtol 28 or 56 also miss the VGB rule, by up to 5.16 mV, and 8 steps with trtol 56 the drain current rule.

At trtol 7 the step control, not the largest step, sets the step. Every candidate at trtol 7 took 200,000 to 220,000 time points for each corner's 2.4 us, 35 to 38 a carrier period, whatever its largest step. A looser trtol takes fewer points until the largest step holds them, at about 32 a period at 32 steps and 17 a period at 16 steps. At 16 steps a period and trtol 28, the pair that the plan named, a staircase costs 0.55 times the iterations of today's settings, VGB lies within 0.88 mV of the reference and the tracking error within 0.24 mV. Its peak stress reads up to 58 mV low 6 dB above the top and 32.6 mV low at ss's top level.

Today's settings read the peak stress 8.1, 9.7 and 2.2 mV below the reference at the top level at tt, ss and ff. The reference's settings with sign-off's own hold lengths (the same staircase at reltol 1e-5 and 64 steps a period, run once on 2026-12-24 with `inura.truncation.deck` at tt and ss, where the ff run was stopped) read 1.3676 and 1.3802 V at the top level, the same as the long reference to the millivolt, 1.368 and 1.380 V. The shortfall therefore comes from the step and tolerance, not from the hold lengths, and the stress row's figures on the schematic lie about 10 mV below the block's own peak. That leaves the row met, at 1.374 V at worst against 1.5 V, and `test:stress_peak_step` lists the shortfall.

## KLU

`make solvers` runs `inura solvers`. It runs the driver rate bench on the schematic and the extracted driver, and `doc/starting_sizes.sp`, at tt, ss and ff with the shared tolerance and step, once with ngspice's default solver and once with KLU. The rule is VGB within 0.1 mV and the drain current within 0.1%.

| Bench | Corner | Worst VGB difference (mV) | Worst drain current difference (%) | Agrees |
|---|---|---|---|---|
| driver rate bench, schematic | tt, ss, ff | no VGB | 0.0000 | yes |
| driver rate bench, extracted | tt, ss, ff | no VGB | 0.0000 | yes |
| `doc/starting_sizes.sp` | tt | 0.0018 | 0.0008 | yes |
| `doc/starting_sizes.sp` | ss | 0.0001 | 0.0002 | yes |
| `doc/starting_sizes.sp` | ff | 0.0002 | 0.0001 | yes |

KLU agrees at every corner, so the shared options carry `klu`.

## Simulation rates

`make rate` extracts both leaf cells with `signoff extract` and runs `inura rate`. Each netlist runs for 0.05 us and for 0.25 us, one run at a time, and the rate is the difference in wall time over the 0.2 us between them, so that start-up time cancels. The driver bench drives the gate at 0.79 V with a 0.39 V swing into an ideal choke and 11 ohm. The block bench drives the block at code 4 through the 50 ohm port and its series match at the convergence bench's top level. The block with extracted leaf cells takes `detector_core` and `driver_core` from extraction and the rest from the block's schematic.

The table gives the middle one of three runs of `taskset -c 7 make rate` and `taskset -c 7 .venv/bin/inura rate` on 2026-12-24, on the chosen sizes of the sizing page, with nothing else running on the machine during the first two. The block's schematic ran at 48.6, 48.3 and 50.7 s per simulated us in the three runs, and with extracted leaf cells at 77.3, 72.8 and 73.4 s.

| Netlist | 0.05 us run (s) | 0.25 us run (s) | s per simulated us | Mean drain current (mA) | Drain peak (V) |
|---|---|---|---|---|---|
| driver, schematic | 0.22 | 0.63 | 2.0 | 20.03 | 1.392 |
| driver, extracted | 1.29 | 6.05 | 23.8 | 19.53 | 1.391 |
| block, schematic | 2.94 | 12.66 | 48.6 | 18.72 | 1.391 |
| block, extracted leaf cells | 3.93 | 19.39 | 77.3 | 17.59 | 1.365 |

The sizes before the search, those of commit 23c0154, ran at 46.6 s per simulated us on the block's schematic and 72.9 s with extracted leaf cells, the middle of three runs of the same commands on one core of their own the same day, while `inura characterise` ran on six other cores. So the search's sizes leave the rate within 5%. The block's rate has nearly doubled since 2026-12-23, when the same command gave 24.5 and 47.9 s on the schematic with MT at 3.24 um. The schematic changed in between, and no run here finds which change slowed it. The block with extracted leaf cells now runs 1.6 times slower than its schematic.

The extracted driver holds 18 devices and 98 wiring resistors, where the driver of 128 fingers held 128 devices and 1213 resistors and ran at 123.8 s per simulated us at the default tolerance and 16 steps a period. The block runs much slower than the driver alone at the tight tolerance, because the truncation-error control shortens the step for the detector and filter nodes as well. Before the characterisation step, which widened MT from 2 to 3.24 um, the same command gave 22.5 s per simulated us on the block's schematic and 45.4 s with extracted leaf cells, with 19.56 and 18.21 mA of drain current. The first block, before the VGB buffer, ran at 31.7 and 51.1 s at reltol 3e-5. The whole block is not laid out yet, so its own extracted rate is still to be measured.

## Projection of a whole sign-off

The plan counts 43 tracking runs (three corners and 40 mismatch samples) and 6 for the faults. Today's configuration runs 46, since the fault of the doubled detector runs the tracking bench at three corners and the residue fault is not added yet. The benches page describes the tracking bench. One run takes a DC sweep, 61 AC points and eight operating points, about 1 s together, and one staircase of 2.4 us for each candidate, so 4.8 us of transient with two candidates. The staircase holds the two 10 dB steps for 0.3 us each, after a first hold of 0.3 us, and ten other powers for 0.15 us each, the two meeting powers among them. The trim bench takes eight operating points a run and no transient, so the sum leaves it out. The PAE bench runs 0.6 us of transient at each of the three corners. The rate is that of the block with extracted leaf cells, 47.9 s per simulated us.

| Case | Simulated time | Core time | 2 cores | 8 cores |
|---|---|---|---|---|
| two candidate staircases in every tracking run | 49 x 4.8 us + 3 x 0.6 us = 237.0 us | 11,352 s | 94.6 min | 23.7 min |
| one staircase in every tracking run | 49 x 2.4 us + 3 x 0.6 us = 119.4 us | 5,719 s | 47.7 min | 11.9 min |

Both cases pass the plan's 40 minutes on 2 cores, by 54.6 min and by 7.7 min. One tracking run with both candidates costs 230 s of one core at the extracted rate, against the plan's 90 s. The two meeting holds add 0.3 us to a staircase, and the settling holds of 0.3 us in place of 0.5 us take 0.4 us off. Before that change, with a staircase of 2.5 us and the rate of 45.4 s of the block before MT was widened, the projection was 93.4 and 47.0 min.

`signoff sim signoff/adaptive_bias_driver.toml tracking --schematic --corner tt --samples 0` took 129 s of wall time on 2026-12-23 with the new staircase, for 4.8 us of transient on the block's schematic, which is 26.8 s per simulated us with the DC and AC parts included. The same command took 130 s for the 5.0 us of the earlier staircase. The whole sign-off on the schematic, 43 tracking runs and the faults, is timed in the section below.

The tracking bench now runs its first staircase at the knee code plus the code sweep's offset to the best code, and a second only where the first staircase and the sweep's local steps predict a neighbour better by more than 1 mV, or where the first code's lowest level lies below V_low (the benches page). The section on CI below gives what that saves, and why it is still not enough.

## The characterisation step

`inura characterise` ran its headroom staircases apart from the code sweep, at codes 0 and 7 and the nominal code of each of tt, ss and ff, until the review repairs read the headroom lines from the code sweep's own staircases. The two versions ran at once on 2026-12-23 on this 8-core machine, each with `--workers 4` and pinned to four cores of its own, on the present schematic.

| Version | Runs | Wall time | Core time |
|---|---|---|---|
| before, with eight headroom staircases, since ff's nominal code is code 0 | 96 | 24 min 41 s | 5,590 s |
| after, headroom from the code sweep | 88 | 19 min 47 s | 4,498 s |

The version before reproduced the committed `benches/network.inc`, `benches/characterisation.toml` and characterisation page exactly. The version after gave the same networks and figures file, and its page moved only in the headroom table, the stress figure at ss and the gain check, which the review repairs changed. The final run of the version after, with the gain check on FLOOR held, took 18 min 41 s and 4,240 core-seconds on four cores while the hand decks ran on the other four.

## Layout checks and CI

The times below come from sign-off's report.json of `bash .ci/run` on fresh clones of 2026-12-24 with an empty HOME, on the schematic with the code predicted under carrier. One ran pinned to 2 cores with `taskset -c 0,1 bash .ci/run`, with nothing else running after its first 10 minutes. The other ran on all 8 cores, on the commit after it, which changed only documents and the reasons of open items, with three forced-code runs on three of the cores for its first 3 minutes. The spec check runs the three benches on the block's schematic at three corners and over 40 samples, 43 tracking runs among them. The faults run the tracking bench at three corners for the doubled detector, the trim bench for the shorted switch, and the equation tests.

| Step | Wall time on 8 cores | Wall time on 2 cores |
|---|---|---|
| drc, kit's KLayout deck, both cells | 12 s | 175 s |
| lvs, Magic and Netgen, both cells | 2 s | 2 s |
| pex, Magic R/C extraction, both cells | 7 s | 15 s |
| spec, the three benches on the schematic | 1441 s | 5167 s |
| faults | 441 s | 987 s |
| whole `.ci/run`, with the Python install, tests, netlists, layouts and sign-off | 1954 s | 6232 s |

Both runs gave the same figure for every row. On 8 cores CI took 32.6 min. On 2 cores it took 103.9 min, well over the specification's 60 min, on the block's schematic alone. Of the 43 tracking runs, 21 ran one staircase and 22 ran two. Of the second staircases, 16 ran because the predicted code's VGB at no input lay below V_low and 6 because the prediction lay within a quarter of a code of a midpoint. From the times of the run folders, a run took 158 s of wall time with one staircase and 309 s with two.

With one staircase in every run, the spec check would take about 43 x 158 s / 2 = 57 min on 2 cores on the schematic. The block with extracted leaf cells runs 1.96 times slower than its schematic (the rate table above), which gives about 111 min, and the fully extracted block at the plan's estimate of 70 s per simulated us about 160 min. The floor issue removes the runs that a code below V_low adds, and the plan's lever 4 or a faster VGB system must close the rest. `test:signoff_time` lists the miss.

### On the sizes of the SciPy search

The fresh-clone `bash .ci/run` of commit 1993414 on 2026-12-24 ran on all 8 cores, on the sizes that the sizing page chose, with no other simulation running. It took 2083 s in all, with 1805 s for the spec check, 219 s for the faults, 10 s for drc and 160 s for pex. 36 of its 43 tracking runs ran two staircases, all because the prediction lay within a quarter of a code of a midpoint, since the tt die now sits near code 1.5. From the times of the run folders, a run took 324 s with two staircases and 174 s with one.

The fresh-clone CI of commit 3796d20 the same day, also on 8 cores with no other simulation running, carried the tracking deck's longer probe tries. It took 2107 s, with 1669 s for the spec check and 370 s for the faults. The faults took 151 s longer than in the run before, since the doubled detector's probes at tt and ss now run a second try of 0.6 us and then a staircase, where before they ended without one.

On 2 cores the spec check would take about (36 x 324 s + 7 x 174 s) / 2 = 107 min on the schematic, against 86 min before the search, and about 1.6 times that with extracted leaf cells. No 2-core CI ran on these sizes. `test:signoff_time` lists the miss.

### With one staircase by its own evidence

The tracking bench now runs its first staircase at the knee code plus the code sweep's offset to the best code, and a second only on the first staircase's own evidence (the benches page). Two fresh-clone runs of `bash .ci/run` with an empty HOME timed it on 2026-12-25, on the sizes of the SciPy search. Run A, of commit 9880385, ran pinned to six cores with `taskset -c 2-7`, while short tests and reads of its run folders ran on the other two. Run B, of commit 8b2b9aa, which changed only documents, the open items and one test, ran pinned to two cores with `taskset -c 0,1`, with nothing else on the machine but reads of its run folders once its spec check had ended. The step times come from sign-off's report.json.

| Step | Run A, 6 cores (s) | Run B, 2 cores (s) |
|---|---|---|
| drc, kit's KLayout deck, both cells | 6 | 132 |
| lvs, Magic and Netgen, both cells | 2 | 2 |
| pex, Magic R/C extraction, both cells | 135 | 129 |
| spec, the three benches on the schematic | 1441 | 4517 |
| faults | 261 | 673 |
| whole `.ci/run` | 1764 | 5254 |

Both runs gave the same decision and figure in every tracking run. Of the 43 runs, 19 ran one staircase and 24 ran two: 15 for the gain row, where the first code's lowest level lay below V_low, and 9 where a neighbour was predicted better by more than 1 mV. `inura calibrate signoff --runs build/signoff/adaptive_bias_driver/spec/tracking` reads the run folders' times. In run B a run took 135 s of wall time with one staircase and 263 s with two, on average, and in run A 126 and 234 s. One staircase of 2.4 us with its probes and the DC and AC steps is 2.7 us of transient, so 135 s is 50 s per simulated us, near the block's rate of 48.6 s in the rate table. In the faults of run B the doubled detector ran one staircase at tt and ff, in 158 and 179 s, and two at ss, in 487 s, while the other faults ran beside it.

Run B took 87.6 min, over the specification's 60 min and four times the plan's budget of 22 min for the whole CI on the schematic. The fresh-clone CI of main before this change, pinned to 2 cores at the review, took 4,589 s with 36 runs of two staircases, so it ran faster with more second staircases. Its spec check of 4,038 s gives near 110 s a run with one staircase and 205 s with two, taking the ratio of 174 to 324 s that the 8-core CI of those sizes measured, against 135 and 263 s here. No run measured main and this change on the same day, so this page does not say whether the machine or the deck gives the difference. The rule itself costs little, since `tests/test_neighbours.py` runs `benches/neighbours.control` with its three tracking errors in about 0.2 s a case. With 6 second staircases, the plan's budget of one run in seven, the spec check would take (37 x 135 + 6 x 263)/2 = 3,287 s, 55 min on 2 cores, still over the specification's 60 min once the faults and the build are added. The floor issue removes the 15 second staircases of the gain row, and the sign-off time issue the rest of the cost (`test:second_staircase_budget`, `test:signoff_time`).

The first 2-core run of the same day, before the index fix that the benches page describes, took 5068 s for the spec check while the truncation study and a characterisation ran on the other six cores. The issue on one staircase a run quotes 3,841 s on 2 cores for the schematic with the knee line on 2026-12-23, from a run whose run folders are not kept here, so this page does not compare the two.
