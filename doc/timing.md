# Timing

This page gives the Newton tolerance, solver and transient step that every simulation uses, why the tolerance is tighter than ngspice's default, the simulation rates of the extracted driver and block at those settings, and the projection of a whole sign-off. Every figure names the run that made it. The runs were made on 2026-12-22 on a machine with 8 usable cores, one ngspice thread a run, on the schematic of the commit that carries this page (MD of 18 fingers of 71.1 um).

## Shared settings

You find the settings in `signoff/simulation.toml`. The sign-off configuration includes that file, so its `[spice]` options reach every bench, and `inura run` and the other `inura` commands read the same file.

| Setting | Value |
|---|---|
| Newton tolerance | reltol 3e-5 |
| Solver | KLU |
| Transient step and largest step | 13.02 ps, one 32nd of the 2.4 GHz carrier period |

A deck writes its transients as `tran $tran_step STOP 0 $tran_step`, since the settings file sets `tran_step` in ngspice's start-up lines. A deck that runs without the file fails on the unknown variable instead of running at another step. The test suite checks that every deck under `doc/` and `benches/` uses that form, and that a deck run through `inura run` sees the file's tolerance, solver and step. The two decks that reproduce the tolerance error set their own tolerance and step.

## The tolerance error

At ngspice's default reltol of 1e-3, each Newton solution is accepted once every branch current has moved by less than a thousandth of its size. The gate of MD carries about 10 mA of displacement current at the top level, so each time point can leave a current error of some microamperes at the gate node. That node is held at DC only through RG, so it integrates these errors into a shift of its DC level, and more time points a period add more error. VGB and node A are held at DC only through resistors too. The shift therefore grows with a finer step at the default tolerance, and it goes away with a tighter tolerance.

The two decks below set their own tolerance and step and take the shared solver, KLU. `inura run doc/tolerance_driver.sp` shows the error on the driver alone. The 50 ohm port drives the gate through the series match and CC, VGB is forced at 0.79 V behind RG, and the gate swings about 0.40 V. The figures are read over the last 20 carrier cycles of 0.5 us at tt.

| reltol | Steps a period | Gate DC above VGB (mV) | Mean drain current (mA) | Transient iterations |
|---|---|---|---|---|
| 1e-3 | 16 | 4.6 | 20.24 | 57,615 |
| 1e-3 | 32 | 20.2 | 20.98 | 107,943 |
| 1e-3 | 64 | 80.4 | 23.76 | 190,186 |
| 1e-5 | 16 | 0.67 | 20.11 | 248,236 |
| 1e-5 | 32 | 0.59 | 20.11 | 250,222 |
| 1e-5 | 64 | 0.35 | 20.10 | 259,222 |

At reltol 1e-5 the gate sits less than 0.7 mV above VGB at every step. That small rest fits a DC gate current near 50 nA in RG, which this page did not simulate on its own.

`inura run doc/tolerance_block.sp` shows the same error in the block. An ideal source drives RF_IN at the starting-sizes top level of 0.49 V for 1.2 us and then 6 dB above it until 2 us, at 16 steps a period and tt.

| reltol | VGB at the top level (V) | VGB 6 dB above the top (V) | Transient iterations |
|---|---|---|---|
| 1e-3 | 0.7790 | 0.8123 | 266,228 |
| 1e-5 | 0.7688 | 0.7927 | 1,514,252 |

The default tolerance lifts VGB by 10.1 mV at the top level and by 19.6 mV 6 dB above it. The design review found 0.782 V against 0.768 V and 0.824 V against 0.793 V on the driver of 128 fingers, which this run repeats in kind on the driver of 18 fingers. The lift of VGB above the upper clamp that the first starting-sizes check reported was this error.

## Choosing the tolerance and step

`make converge` runs `inura converge`. It runs the block at code 4 with the 50 ohm port, the series match of 4.17 nH, the ideal choke and the 11 ohm load, at tt, ss and ff. The port holds the top level for 1.2 us and then 6 dB more until 2 us. Each pair of tolerance and steps a period is compared with the reference of reltol 1e-5 at 64 steps a period, over the last 20 carrier cycles of both levels. A pair agrees when cycle-averaged VGB is within 1 mV, the mean drain current within 1%, the residue within 0.2 mV and the peak stress within 5 mV, at both levels and every corner. The command picks the agreeing pair with the fewest transient iterations over the three corners. The study runs with ngspice's default solver, so that the solver is compared on its own afterwards.

The table below is the output of that run, with each figure given as tt / ss / ff.

| reltol | steps a period | VGB (mV) | drain current (%) | residue (mV) | stress (mV) | iterations, tt + ss + ff | agrees |
|---|---|---|---|---|---|---|---|
| 1e-05 | 64 | reference | reference | reference | reference | 4269745 | |
| 0.001 | 8 | 5.81 / 12.49 / 10.68 | 0.77 / 1.19 / 1.53 | 0.161 / 0.101 / 0.193 | 21.3 / 15.3 / 18.9 | 698234 | no, tt, ss, ff |
| 0.001 | 10 | 6.16 / 13.01 / 3.33 | 1.14 / 1.45 / 0.76 | 0.097 / 0.093 / 0.151 | 21.3 / 19.0 / 19.3 | 677614 | no, tt, ss, ff |
| 0.001 | 12 | 5.22 / 17.24 / 8.68 | 0.35 / 2.30 / 2.33 | 0.127 / 0.108 / 0.134 | 11.7 / 25.0 / 19.6 | 703228 | no, tt, ss, ff |
| 0.001 | 16 | 22.63 / 21.94 / 16.27 | 3.66 / 3.44 / 2.55 | 0.072 / 0.071 / 0.098 | 9.8 / 13.7 / 11.9 | 811459 | no, tt, ss, ff |
| 0.001 | 24 | 30.98 / 29.89 / 18.79 | 5.27 / 5.13 / 3.14 | 0.046 / 0.045 / 0.081 | 13.3 / 9.6 / 9.5 | 1090777 | no, tt, ss, ff |
| 0.001 | 32 | 21.85 / 21.29 / 27.58 | 3.75 / 3.66 / 4.78 | 0.035 / 0.013 / 0.018 | 8.6 / 7.3 / 12.7 | 1415302 | no, tt, ss, ff |
| 0.0001 | 8 | 1.24 / 0.77 / 1.43 | 0.07 / 0.07 / 0.13 | 0.015 / 0.013 / 0.017 | 1.8 / 1.8 / 1.9 | 2090784 | no, tt, ff |
| 0.0001 | 10 | 1.24 / 0.83 / 1.43 | 0.07 / 0.07 / 0.14 | 0.015 / 0.017 / 0.019 | 1.8 / 1.8 / 1.9 | 2089741 | no, tt, ff |
| 0.0001 | 12 | 1.21 / 0.83 / 1.43 | 0.07 / 0.07 / 0.14 | 0.015 / 0.017 / 0.015 | 1.8 / 1.8 / 1.9 | 2094662 | no, tt, ff |
| 0.0001 | 16 | 1.20 / 0.82 / 1.45 | 0.07 / 0.07 / 0.14 | 0.015 / 0.017 / 0.019 | 1.8 / 1.8 / 1.9 | 2096286 | no, tt, ff |
| 0.0001 | 24 | 1.84 / 1.49 / 1.95 | 0.18 / 0.10 / 0.23 | 0.018 / 0.013 / 0.030 | 2.2 / 1.1 / 1.8 | 1909188 | no, tt, ss, ff |
| 0.0001 | 32 | 1.96 / 2.34 / 2.11 | 0.40 / 0.65 / 0.28 | 0.019 / 0.009 / 0.018 | 2.2 / 2.1 / 1.4 | 1841471 | no, tt, ss, ff |
| 3e-05 | 8 | 0.72 / 0.57 / 0.63 | 0.09 / 0.04 / 0.08 | 0.008 / 0.012 / 0.007 | 0.6 / 0.7 / 0.9 | 3228719 | yes |
| 3e-05 | 10 | 0.72 / 0.56 / 0.64 | 0.09 / 0.04 / 0.08 | 0.006 / 0.012 / 0.007 | 0.6 / 0.7 / 0.9 | 3229828 | yes |
| 3e-05 | 12 | 0.74 / 0.60 / 0.64 | 0.09 / 0.05 / 0.08 | 0.005 / 0.011 / 0.006 | 0.6 / 0.7 / 0.9 | 3229356 | yes |
| 3e-05 | 16 | 0.73 / 0.60 / 0.65 | 0.09 / 0.05 / 0.08 | 0.006 / 0.011 / 0.007 | 0.6 / 0.7 / 0.9 | 3229944 | yes |
| 3e-05 | 24 | 0.72 / 0.58 / 0.64 | 0.09 / 0.05 / 0.08 | 0.008 / 0.011 / 0.007 | 0.6 / 0.7 / 0.9 | 3229623 | yes |
| 3e-05 | 32 | 0.70 / 0.51 / 0.69 | 0.09 / 0.08 / 0.09 | 0.006 / 0.008 / 0.008 | 0.6 / 0.5 / 0.8 | 3118724 | yes, chosen |

Every pair at reltol 1e-3 misses by 3 to 31 mV of VGB. Every pair at reltol 1e-4 misses by 1.2 to 2.1 mV at tt and ff, and at 24 and 32 steps a period it misses at ss as well. From 8 to 16 steps a period its top level agrees within 0.2 mV, and the miss comes from the level 6 dB above the top. At reltol 3e-5 every pair agrees. The step there is held by ngspice's truncation-error control rather than by the largest step, so the iterations differ by less than 4% from 8 to 32 steps a period, and 32 steps cost least. The chosen pair costs 3.8 times the iterations of the default tolerance at 16 steps a period. Two runs of the study gave the same table.

## KLU

`make solvers` runs `inura solvers`. It runs the driver rate bench on the schematic and the extracted driver, and `doc/starting_sizes.sp`, at tt, ss and ff with the shared tolerance and step, once with ngspice's default solver and once with KLU. The rule is VGB within 0.1 mV and the drain current within 0.1%.

| Bench | Corner | Worst VGB difference (mV) | Worst drain current difference (%) | Agrees |
|---|---|---|---|---|
| driver rate bench, schematic | tt, ss, ff | no VGB | 0.0000 | yes |
| driver rate bench, extracted | tt, ss, ff | no VGB | 0.0000 | yes |
| `doc/starting_sizes.sp` | tt | 0.0059 | 0.0010 | yes |
| `doc/starting_sizes.sp` | ss | 0.0107 | 0.0018 | yes |
| `doc/starting_sizes.sp` | ff | 0.0011 | 0.0001 | yes |

KLU agrees at every corner, so the shared options carry `klu`.

## Simulation rates

`make rate` extracts both leaf cells with `signoff extract` and runs `inura rate`. Each netlist runs for 0.05 us and for 0.25 us, one run at a time, and the rate is the difference in wall time over the 0.2 us between them, so that start-up time cancels. The driver bench drives the gate at 0.79 V with a 0.39 V swing into an ideal choke and 11 ohm. The block bench drives the block at code 4 through the 50 ohm port and its series match at the convergence bench's top level. The block with extracted leaf cells takes `detector_core` and `driver_core` from extraction and the rest from the block's schematic.

| Netlist | 0.05 us run (s) | 0.25 us run (s) | s per simulated us | Mean drain current (mA) | Drain peak (V) |
|---|---|---|---|---|---|
| driver, schematic | 0.21 | 0.65 | 2.2 | 20.03 | 1.392 |
| driver, extracted | 1.15 | 5.30 | 20.8 | 19.53 | 1.391 |
| block, schematic | 1.72 | 8.05 | 31.7 | 13.86 | 1.354 |
| block, extracted leaf cells | 2.78 | 13.01 | 51.1 | 12.64 | 1.334 |

The extracted driver holds 18 devices and 98 wiring resistors, where the driver of 128 fingers held 128 devices and 1213 resistors and ran at 123.8 s per simulated us at the default tolerance and 16 steps a period. The block runs much slower than the driver alone at the tight tolerance, because the truncation-error control shortens the step for the detector and filter nodes as well. The block with extracted leaf cells runs 1.6 times slower than its schematic. The whole block is not laid out yet, so its own extracted rate is still to be measured.

## Projection of a whole sign-off

The plan counts 43 tracking runs (three corners and 40 mismatch samples) and 6 for the faults. A staircase of the plan takes 2.5 us of simulated time (0.3 us, two holds of 0.5 us and eight of 0.15 us). The trim and PAE benches are not written yet. The trim bench takes eight operating points a run and no transient, so the sum leaves it out. The PAE bench, a stretch row at three corners, is counted as 1 us of transient a run, which is an estimate and not a measurement. The rate is that of the block with extracted leaf cells, 51.1 s per simulated us.

| Case | Simulated time | Core time | 2 cores | 8 cores |
|---|---|---|---|---|
| two candidate staircases in every tracking run | 49 x 5 us + 3 us = 248 us | 12,670 s | 106 min | 26 min |
| one staircase in every tracking run | 49 x 2.5 us + 3 us = 125.5 us | 6,410 s | 53 min | 13 min |

Both cases pass the plan's 40 minutes on 2 cores, by 66 min and by 13 min. One tracking run with both candidates costs 255 s of one core against the plan's 90 s. The projection also assumes the holds of 0.15 us that the plan's faster VGB node allows. The starting sizes still need holds near 1 us (see the hold check in the starting-sizes page), which would make each staircase about four times as long.

## Layout checks and CI

The times below are from `bash .ci/run` on a fresh clone on 2026-12-22, with an empty HOME, read from sign-off's report.json. Each check covers both leaf cells.

| Step | Wall time |
|---|---|
| drc, kit's KLayout deck, both cells | 5.0 s |
| lvs, Magic and Netgen, both cells | 0.9 s |
| pex, Magic R/C extraction, both cells | 3.0 s |
| whole `.ci/run`, with the Python install, tests, netlists, layouts and sign-off | 31 s |
