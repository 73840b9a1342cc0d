# Sizing

The sizing step searches the block's continuous sizes for the least worst tracking error over tt, ss and ff, as the plan's section The tool describes. This page covers its evaluator, its search, `inura size`, and the search's result, which the schematics now hold.

## The evaluator

`inura evaluate` gives the tracking curve and the tracking bench's figures of the schematic in `cells/` at tt, ss and ff. It runs in two batches of parallel ngspice runs, one thread each.

1. It runs the tracking deck, `benches/tracking.sp`, at each corner up to its staircase. That part fits the die's line, finds V_low, V_high and the meeting powers, probes two codes at a_low and chooses the first code of the staircase by the deck's own rule.
2. It then holds every power of the staircase at the first code, each power in its own transient of 0.3 us from the no-input point. These are the nine levels, the two meeting powers and 6 dB above the top. Each run prints the names that the tracking deck prints for a hold and writes VGB, so `inura.post` reads it by its own rule of a hold. From those held powers `inura.trim` decides, by the deck's rule for a second staircase, whether a second code runs, and the evaluator then holds that code's powers too.
3. It computes the tracking error, gain deviation, current ratio, residue, bias current, stress and least rise of each code with `inura.post`'s functions, and chooses among the codes with the post script's rule.

You run it from the project's root.

    inura evaluate --workers 7

It prints one row a corner, then VGB and V_target at every held power of the chosen code, then the number of ngspice runs and their core-seconds. The evaluator has no settling step, so it gives no settling time. Where a probe at a_low does not settle, the rule chooses no code and the evaluation fails with the corner's name. Where a held power still moves by more than 0.5 mV over its last 60 ns, that corner's tracking error has no value, as in the tracking bench.

With `--against FOLDER` it also compares each corner with a tracking bench run at the same code. FOLDER holds one folder per corner with the bench's `run.log` and `post.log`, such as sign-off's `build/signoff/adaptive_bias_driver/spec/tracking`. The comparison fails where the bench chose another code or holds another set of powers.

## Agreement with the tracking bench

`inura evaluate --workers 7 --against ...` ran on 2026-12-24 on the schematic of the main branch's commit e1d94d5, at the shared settings (reltol 1e-4, KLU, 32 steps a period). It compared the result with the tracking runs of that commit's fresh-clone CI of the same day.

| Corner | Predicted code | Codes run | Chosen code | Tracking error (mV) | Gain deviation (dB) | Residue (mV) | Stress (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.90 | 2 | 2 | 24.99 | 0.976 | 1.63 | 1.360 |
| ss | 4.11 | 4 and 5 | 4 | 26.42 | 0.992 | 1.21 | 1.370 |
| ff | 0.10 | 0 | 0 | 27.40 | 0.952 | 2.24 | 1.374 |

| Corner | Largest VGB difference from the bench (mV) | At (dB from the top) | Tracking error, evaluator less bench (mV) |
|---|---|---|---|
| tt | 0.05 | -5.0 | -0.00 |
| ss | 0.09 | -5.0 | +0.01 |
| ff | 0.09 | -5.0 | -0.00 |

A hold from the no-input point gives the same VGB as the staircase's hold from the level below, within 0.09 mV at every power. The bench reaches each level in 0.15 us from the one below. In the evaluator's 0.3 us from no input, VGB moved by 0.007 mV at most over the last 60 ns inside the range, and by 0.028 mV at most 6 dB above the top.

## Cost

The same run took 51 ngspice runs, the 3 fronts and 48 held powers, since ss ran two codes. They took 894.5 core-seconds in all, and the longest took 37.3 s, so an evaluation took about 3 minutes on 7 workers. The tracking bench on the same schematic, run the same day as three `inura run` processes at once, one for each corner, took 160, 307 and 162 s at tt, ss and ff, 629 core-seconds in all. So the evaluator spends about 1.4 times the bench's core-seconds, and on 7 workers it ends in about 3 minutes, where the bench's ss run alone takes 5.1 minutes. The issue allows a looser tolerance or a coarser step for the search, and no such setting has been measured against these figures yet.

## The search

`inura size` searches the block's continuous sizes for the least worst tracking error over tt, ss and ff, with every limit below met at the worst corner. It writes each point into a work copy of the schematics, netlists and benches under `build/sizing/tree`, runs `make netlist` there and evaluates the copy with the evaluator above. When it ends, it writes the best point that met every limit into the schematics in `xschem/`, and you then run `make netlist` and `inura characterise`.

    inura size --workers 7 --count 300 --seed 20261224

The search starts from the sizes in the schematics. It evaluates the start and 8 points drawn around it by a Latin hypercube with the seed, each within a tenth of every variable's log range. It then runs SciPy's COBYLA from the best of them, with a first step of a tenth of each log range, until the count of evaluations is used or COBYLA ends. Every variable moves on a log scale between its bounds. Each evaluation prints its count, its objective, whether it met every limit, the best objective so far and the limit with the least margin.

| Variable | Instances | Lower (um) | Start (um) | Chosen (um) | Upper (um) |
|---|---|---|---|---|---|
| detector_width | W of M1A, M1B, M1RA, M1RB and the dummies MDUMMY1 and MDUMMY2 in detector_core | 8 | 8 | 8.11 | 24 |
| detector_degeneration | L of RS1 and RS1R | 11.4 | 22.808 | 21.693 | 45.6 |
| detector_coupling | side of CDET | 9.1 | 18.26 | 16.78 | 36.5 |
| attenuator | side of CAT | 2.9 | 5.774 | 6.562 | 11.5 |
| trim_base | L of RB0 | 577 | 1153.577 | 1186.643 | 2307 |
| detector_load | L of R1 | 42 | 84.346 | 94.074 | 169 |
| node_a_filter | side of CA | 4.1 | 8.165 | 8.409 | 16.3 |
| control_width | W of M2 | 0.25 | 0.5 | 0.547 | 1 |
| control_length | L of M2 | 1 | 2 | 1.776 | 4 |
| control_degeneration | L of RM2 | 54 | 107.423 | 116.152 | 215 |
| control_top | L of R2 | 115 | 230.5 | 230.283 | 461 |
| control_bottom | L of R3 | 115 | 230.5 | 224.785 | 461 |
| filter_resistor | L of RF1 | 46 | 92.038 | 84.588 | 184 |
| filter_capacitor | side of CF1 | 2.2 | 4.472 | 4.014 | 8.9 |
| clamp_pair | W of MCL1 and MCL2 | 8 | 16 | 17.924 | 32 |

Each bound lies about a factor of 2 from the start. The detector's units keep a gate area of at least 8 um2 at L 1 um, as the plan's trim budget asks.

The Start column gives the sizes of the main branch's commit 23c0154, and the Chosen column point 37 of the search below. The schematic rounds the detector's width from the search's 8.111 um to 8.11 um, onto the layout's 5 nm grid. The dummies take the same width, since the detector's layout draws one unit size, and their every terminal lies on VSS, so they change no figure. The search below ran with the four units alone in the variable, and `make layout` then refused the unequal units, so the variable now holds the dummies too.

| Limit | Figure, worst over tt, ss and ff | Bound |
|---|---|---|
| gain_deviation_db | gain deviation | at most 1 dB |
| current_ratio | drain current at the lowest level over the top | at most 0.5 |
| residue_mv | residue | at most 3 mV |
| stress_v | MD's peak V_DS, V_DG or V_GS inside the range | at most 1.5 V |
| top_current_ua | the block's VDD current at ff, code 7, top level | at most 150 uA |
| trim_step_mv | least step of VGB at no input between neighbouring codes | at least 2 mV |
| least_rise_mv | least rise of VGB from one held power to the next | at least 0 |

A point whose tracking error has no value, because a held power still moved, or whose evaluation failed, does not meet the limits. A margin is counted relative to its bound.

The tracking deck chooses each corner's code with the knee line and carrier line in `benches/network.inc`, which `inura characterise` fitted on the starting schematic. Far from the start those lines may put a corner one code or more from its best, so the search's figures hold for the lines of the start. After a search, run `inura characterise` on the chosen sizes before sign-off.

`tests/test_sizing.py` runs the search on a cheap function of two sizes with a known least point. It finds the point within 80 evaluations, holds a limit at its bound, gives the same point twice with one seed, stops at its count, goes on past a point whose measure fails, and fails where no point meets the limits. `tests/test_schematic.py` writes sizes into a copy of the block's schematic of commit 23c0154, kept in `tests/cases`, and reads them back, and a missing schematic, an unknown or repeated instance and a garbled size each fail.

## The search of 2026-12-24

`inura size --workers 8 --count 40` ran on 2026-12-24 in a clone of the main branch's commit 23c0154, with the seed 20261224. It took 107.7 minutes, 2.7 minutes an evaluation. The count is 40, not the command's default of 300, since 300 evaluations would take about 13 hours on this machine. `doc/sizing_search.txt` keeps the lines that the run printed for each evaluation and its closing table.

![The search's objective against the evaluation count, and VGB against input power at the chosen sizes](sizing.png)

`doc/sizing_plot.py` draws both panels from `doc/sizing_search.txt` and `doc/sizing_evaluation.txt`, and the picture is generated and committed with its script.

| Point | What it is | tt (mV) | ss (mV) | ff (mV) | Codes at tt, ss and ff |
|---|---|---|---|---|---|
| 1 | the start | 24.99 | 26.42 | 27.40 | 2, 4, 0 |
| 3 | the best of the 8 draws, where COBYLA began | 23.55 | 24.34 | 24.68 | 1, 3, 0 |
| 37 | the best point, the chosen sizes | 24.27 | 24.15 | 24.44 | 1, 3, 0 |

Every one of the 40 points met every limit, and the gain deviation had the least margin at each of them, from under 0.0005 to 0.078 of its 1 dB bound. At points 31, 33 and 37 the run printed that margin as +0.000. The 8 draws, each within a tenth of every log range from the start, read 24.7 to 62.8 mV at worst, and COBYLA's points read 24.4 to 55.6 mV. The objective is steep at this scale. Some points moved the codes, point 4 to 5, 7 and 2, but point 9 read 62.8 mV at the best point's codes 1, 3 and 0, so the codes alone do not explain the spread, and no run here looked further into it. The best point lies 2.96 mV below the start. The three corners lie within 0.3 mV of each other there, so no corner alone holds it.

## The characterisation at the chosen sizes

`inura characterise --workers 6` ran on the chosen sizes on 2026-12-24 and wrote new networks, lines and figures. The characterisation page gives them in full. The search held the starting schematic's lines and series match at every point, and the table shows how far they moved.

| Figure | Start | Chosen sizes |
|---|---|---|
| `knee_line_offset` | 724.06 mV | 672.94 mV |
| `knee_line_slope` | 1797.09 mV/V | 2020.42 mV/V |
| `carrier_line_offset` | 702.29 mV | 648.75 mV |
| `carrier_line_slope` | 526.71 mV/V | 709.92 mV/V |
| series match `lmatch` | 5.529 nH | 5.484 nH |

The code sweep of the same run reads its best code, by its own rule, as code 1 at 23.6 mV at tt and code 0 at 24.6 mV at ff. At ss its best code is code 4 at 29.2 mV, since code 3, at 24.2 mV, leaves VGB at no input below V_low and the sweep counts that as missing the gain row. The headroom lines of the same run hold as before, apart from M1's margin above V_DSsat, which still misses at -177.5 to -189.4 mV (`test:headroom_detector_saturation`). The knee covers a_low over the trim span at every corner, M2 carries at most 0.41 uA at the top level, and the block draws 130.0 uA at ff, code 7, top level.

## Sign-off at the chosen sizes

Sign-off ran on the chosen sizes in the fresh-clone `bash .ci/run` of commit 1993414 on 2026-12-24, on 8 cores, with the 40 mismatch samples at tt. The table gives every row on the schematic.

| Row | tt | ss | ff | 40 samples at tt | Limit |
|---|---|---|---|---|---|
| tracking error (mV) | 24.3 (code 1) | 29.0 (code 4) | 24.2 (code 0) | 22.4 to 33.4, 2 above 30 | 30 at most |
| gain deviation (dB) | 0.986 | 0.971 | 0.942 | 0.913 to 1.000 | 1 at most |
| current ratio | 0.429 | 0.426 | 0.451 | 0.425 to 0.444 | 0.5 at most |
| residue (mV) | 1.61 | 1.20 | 2.24 | 1.51 to 1.68 | 5 at most |
| settling (us) | 0.066 | 0.075 | 0.055 | 0.063 to 0.070 | 5 at most |
| bias current (uA) | 105.2 | 88.1 | 128.7 | 101.8 to 110.1 | 200 at most |
| input range (dB) | 20 | 20 | 20 | | 20 at least |
| trim step (mV) | 2.71 to 2.82 over the corners | | | 2.54 to 2.91 | 2 at least |
| stress (V) | 1.362 | 1.373 | 1.373 | | 1.5 at most |

Against the start's sign-off of the same day (25.0, 26.4 and 27.4 mV, and 5 samples above 30 mV), the tracking error fell at tt and ff and over the samples, but rose at ss, so the worst corner is 1.6 mV worse.

**What binds at ss.** The probes put the ss die at code 3.75, so the deck ran codes 3 and 4. Code 3 leaves VGB at no input at 0.5760 V, 2.7 mV below V_low. `inura.post`'s figures of code 3, computed from the same run folder, read 24.04 mV of tracking error and 1.0009 dB of gain deviation, 0.0009 dB past the gain row, so the post script took code 4 at 29.0 mV. The search had read code 3 at ss at 24.15 mV, and its worst gain deviation over the corners lay less than 0.0005 dB inside the row. The characterisation on the chosen sizes then moved the series match and the lines, and code 3 no longer held. So the floor binds at ss, as review finding K1 says, and the search sat on the edge of the gain row. The plan's tracking budget of 25 mV holds at tt and ff and misses at ss, and `signoff/pending` lists the figure as `test:tracking_budget_ss`.

**Samples above 30 mV.** Sample 9's prediction of 1.50 lay at a midpoint, so it ran codes 1 and 2, and read 30.5 mV at code 1, the better of the two. Sample 18 ran code 2 alone from a prediction of 1.76 and read 33.4 mV. No forced-code run of these two samples was made at the chosen sizes. `spec:tracking_error_mc/schematic` keeps the figures. How often the prediction misses the best code over the samples belongs to the calibration study.

## The evaluator against sign-off at the chosen sizes

`inura evaluate --workers 5 --against` ran on 2026-12-24 on the chosen sizes, against the tracking runs of the CI of commit 1993414 above. `doc/sizing_evaluation.txt` keeps what it printed, and the right panel of the plot above draws its curves. It chose the codes that sign-off chose at every corner.

| Corner | Codes run | Chosen code | Tracking error, evaluator (mV) | Tracking error, sign-off (mV) | Largest VGB difference (mV) | At (dB from the top) |
|---|---|---|---|---|---|---|
| tt | 1 and 2 | 1 | 24.30 | 24.28 | 0.02 | -1.061 |
| ss | 3 and 4 | 4 | 28.97 | 28.96 | 0.06 | +6.000 |
| ff | 0 | 0 | 24.21 | 24.20 | 0.09 | -5.000 |

The two agree within 0.02 mV on the tracking error, against the issue's 2 mV. The run took 63 ngspice runs and 1231.1 core-seconds, more than the start's 894.5, since tt and ss each ran two codes. Three hand runs of the faults below shared the machine with it.

Since 2026-12-25 the evaluator holds the powers of the tracking deck's first code, and `inura.trim` decides a second code from them by the deck's own rule. `inura evaluate --workers 8 --against` the tracking runs of the 2-core CI of commit 8b2b9aa ran that day on the same sizes. `inura.trim` ran no second code at any corner, as the deck had not, and the evaluator chose codes 1, 4 and 0 at tt, ss and ff, at 24.30, 28.97 and 24.21 mV. It agreed with the bench within 0.09 mV of VGB at every held power and 0.02 mV of tracking error, in 39 ngspice runs and 809.3 core-seconds.

## Faults at the chosen sizes

**The doubled detector.** In the CI of commit 1993414, the fault `detector_width_doubled` read 37.2 mV at ff, past the row, but the faulty die's probes at a_low still moved by more than 0.5 mV at tt and ss after 0.15 us. The deck then ran no staircase there, and sign-off counts a row with a run that gave no value as not measured, so the fault counted as not caught. The tracking deck now runs a probe pair that still moves again from the no-input point with holds 4 times longer, at most twice, as the benches page describes. A die whose probes settle in 0.15 us runs as before, and the nominal tt die read 24.2766 mV with the new deck, the figure of sign-off. `signoff sim signoff/adaptive_bias_driver.toml tracking --schematic --corner C --samples 0` on a copy with the fault's patch, run on 2026-12-24 with the new deck, gave the figures below.

| Corner | Probe tries | Predicted code | Chosen code | Tracking error with the fault (mV) | Without the fault, sign-off (mV) |
|---|---|---|---|---|---|
| tt | 2, the second of 0.6 us | -0.38 | 0 | 23.6 | 24.3 |
| ss | 2, the second of 0.6 us | 1.19, and codes 2 and 3 ran, since code 1 lies below V_low | 2 | 34.5 | 29.0 |
| ff | 1 | -1.78 | 0 | 37.2 | 24.2 |

The fault fails the tracking row at ss and ff, and every corner now gives a value, so sign-off can count it as caught. The ff figure comes from a run of the same copy with the earlier form of the deck, which ran alike there, since its probes settled on the first try.

**The fault draw's survivors.** The review's draw of 2026-12-23 left MBUF1 and MBUF3 doubled in width. The same command on copies of the chosen sizes' netlist with each doubled, run on 2026-12-24, fails the tracking row at every corner.

| Fault | tt (mV) | ss (mV) | ff (mV) |
|---|---|---|---|
| none, sign-off of 1993414 | 24.3 | 29.0 | 24.2 |
| MBUF1 doubled in width, 80 um | 51.3 | 58.1 | 57.9 |
| MBUF3 doubled in width, 64 um | 72.8 | 84.8 | 72.3 |

MBUF1 and MBUF3 ran with an earlier form of the new deck, which gave a try's readings the same names as the first try's. Each of their probe pairs settled on its first try of 0.15 us, where the two forms run alike.

## What the search leaves out

- **The count.** The search ran 40 evaluations, where the command allows up to 300, since 300 would take about 13 hours on this machine.
- **The headroom lines.** They are not among the search's limits. `inura characterise` checked them on the chosen sizes only after the search, as the section above gives.
- **The lines and the match.** During a search the knee and carrier lines and the series match stay those of the starting schematic. With the new ones at the chosen sizes, code 3 at ss missed the gain row by 0.0009 dB in sign-off, and the tracking error there rose from the search's 24.15 mV to 29.0 mV at code 4. No second search with the new lines has run.
- **No margin on the limits.** The search takes each limit at its bound, so the chosen point kept less than 0.0005 dB of the gain row at its worst corner, and the move of the match took code 3 at ss past it.

`signoff/pending` lists these as `step:sizing_scipy` and `test:tracking_budget_ss`.
