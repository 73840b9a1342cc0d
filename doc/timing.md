# Timing

This page gives the simulation rate of the extracted driver, the times of the layout checks and the wall time of CI. The sign-off budget of the plan rests on these figures. Every figure names the run that made it.

## Extracted driver rate

`make rate` extracts `driver_core` with `signoff extract`, then runs `inura rate`. The bench drives the gate at 0.79 V with a 0.39 V swing at 2.4 GHz, feeds the drain through an ideal choke and loads it with 11 ohm. The transient's maximum step is one sixteenth of the carrier period, 26.04 ps. Each netlist runs for 0.05 us and for 0.25 us on one ngspice thread, one run at a time, and the rate is the difference in wall time over the difference of 0.2 us, so that start-up time cancels.

The figures below are from `make rate` on 2026-12-22, on a machine with 8 cores usable.

| Netlist | 0.05 us run (s) | 0.25 us run (s) | s per simulated us | mean drain current (mA) | drain peak (V) |
|---|---|---|---|---|---|
| schematic, `cells/driver_core.spice` | 0.29 | 0.62 | 1.6 | 18.07 | 1.384 |
| extracted, `build/extracted/driver_core.spice` | 7.35 | 32.10 | 123.8 | 17.64 | 1.382 |

The extracted driver runs 75 times slower than its schematic. The schematic holds MD as one device with 128 fingers, while the extracted netlist holds 128 separate devices joined by 1213 wiring resistors, so each time step evaluates the model 128 times. The two netlists agree on the drain current within 2.4% and on the drain peak within 2 mV.

## What the rate means for sign-off

The plan's budget is 43 tracking runs plus 6 for the faults, each of at most 12 us, within 30 minutes on 2 cores. At the extracted driver's rate alone, 49 runs of 12 us take 49 x 12 x 123.8 s = 72,800 s, or 10.1 hours on 2 cores, about 20 times the budget. The rest of the block adds to that. Review finding R9 therefore stays open. Before the tracking bench runs on extracted netlists, the cost of each run has to fall, by fewer and wider fingers in MD, fewer time steps per carrier cycle, shorter holds where the measured settling allows, or solver options. Rows, corners and samples are never dropped.

For scale, the schematic runs of `doc/starting_sizes.sp` (11 us of the whole block) took about 100 s each on the same machine.

## Layout checks and CI

The times below are from `bash .ci/run` on a fresh clone on 2026-12-22, with an empty HOME, read from sign-off's report.json. Each check covers both leaf cells.

| Step | Wall time |
|---|---|
| drc, kit's KLayout deck, both cells | 6.7 s |
| lvs, Magic and Netgen, both cells | 1.0 s |
| pex, Magic R/C extraction, both cells | 3.3 s |
| whole `.ci/run`, with the Python install, tests, netlists, layouts and sign-off | 41 s |
