# Benches

Sign-off measures the block with three ngspice decks in `benches/`. Each deck includes `benches/network.inc`, which `inura characterise` writes, and feeds every supply from `{vdd}`, so sign-off can run it at each corner and mismatch sample. Until the block is laid out, sign-off runs the benches on the block's schematic and holds the schematic to each row.

| Bench | Deck | Figures |
|---|---|---|
| tracking | `benches/tracking.sp`, then `python -m inura.post tracking` | tracking_error_mv, gain_deviation_db, current_ratio, residue_mv, settling_us, bias_current_ua, stress_v, input_range_db, trim_code |
| trim | `benches/trim.sp` | trim_step_mv, trim_span_mv |
| pae | `benches/pae.sp` | pae_ratio_backoff |

To run one bench at one corner while you work, use `signoff sim signoff/adaptive_bias_driver.toml tracking --schematic --corner tt --samples 0`. Leave out `--samples 0` to add the 40 mismatch samples at tt.

## Tracking bench

The deck measures one die and prints raw values. `inura.post` then computes every figure with the Python code of the tool, so each equation, fit and selection rule has one implementation, except the line fit that the deck needs to choose its staircase codes.

| Step | What the deck does |
|---|---|
| 1 | Forces VGB through 1 mohm, sweeps it from 0 V to VDD in 5 mV steps and prints the drain current. |
| 2 | Fits G_m and V_i with `benches/line_fit.control`, the fit of `inura.fit` in ngspice's control language, for V_high. |
| 3 | Runs AC at 61 forced biases from 0.3 to 0.9 V with `benches/bias_limits.control` and prints the load's amplitude for a unit port amplitude. It then finds V_low with `benches/lower_limit.control`, walking down from V_high itself to the first bias where the gain is 1 dB below its value at V_high, as `inura.equations.lower_limit` does. |
| 4 | Inverts equation (2) with `benches/meeting_powers.control`, as `inura.equations.input_dbm_at` does, and prints the two powers where this die's V_target meets V_low and V_high as `meeting_low_offset_db` and `meeting_high_offset_db`, in dB from the top level. |
| 5 | Releases VGB and prints VGB and node A at no input at each of the eight codes. |
| 6 | Computes this die's a_low from the V_low meeting power and, with `benches/probe_codes.control`, the knee line's node A at no input at a_low. It takes as probe codes the first code whose node A lies at or above that value and the next code, or the end pair where no pair brackets it. |
| 7 | Holds the port at a_low for 0.15 us from the no-input point at each probe code, and prints node A over the last 20 carrier cycles and 60 ns before. With `benches/prediction.control` it interpolates, between the two readings, the code whose node A under carrier meets the carrier line's value at a_low, and prints it as `predicted_code`. It runs the nearest code, or both neighbours where the predicted code lies within a quarter of a code of their midpoint, and prints the number as `staircase_count`. A probe pair where either node A moves by more than 0.5 mV over the last 60 ns runs again from the no-input point with holds 4 times longer, 0.6 us and then 2.4 us, and the deck prints each try's hold as `probe_stop_try0` onwards and their number as `probe_tries_run`. Where the third try still moves, it prints `prediction_settled = 0`, and no staircase runs. A single code whose VGB at no input lies below V_low runs with the code above it, and a pair moves up one code at a time while its higher code lies below V_low, as far as `candidates_raised` prints. The deck prints why it ran its staircases as `staircase_reason`, 1 for a clear prediction, 2 near a midpoint and 3 for a code below V_low. |
| 8 | Orders the staircase with `benches/staircase.control`, writes its envelope into the port's source, and prints the stop and level of each hold. |
| 9 | Runs one staircase for each code, prints the mean VDD and drain currents and the peak voltages across MD over the last 20 carrier cycles of each hold, and writes VGB on an even time grid to `vgb_codeN.txt`. |

The staircase holds each level for long enough to settle, and the two 10 dB steps for longer, for the settling figure. It holds the two meeting powers among the other levels in rising order, so that no step between holds is larger than a level's. One staircase is 2.4 us long.

| Hold | Level against the top (dB) | Length (us) |
|---|---|---|
| 1 | -10 | 0.3 |
| 2 | 0 | 0.3 |
| 3 | -10 | 0.3 |
| 4 to 12 | -20, -17.5, -15, -12.5, -7.5, -5 and -2.5, with the meeting powers of V_low and V_high among them | 0.15 each |
| 13 | +6 | 0.15 |

A meeting power that lies outside the range from -20 dB to the top is held at the range's end, and the post script prints a note that says so.

`inura.post` fits G_m and V_i of the die from step 1 with `inura.fit`, finds V_high, V_low and G from step 3 with `inura.equations`, and reads Z_opt and the top level from the log. It computes both meeting powers and this die's a_low again and fails the run where the deck's printed power or a_low, or the offset of the power's hold, lies more than 0.01 dB from its own. It fails the run where a probe hold did not settle, and prints the predicted code and the number of staircases. It then computes the figures of each staircase's code and chooses the code with the least tracking error among those whose gain stays within 1 dB at every level. Where no candidate does, it chooses the least gain deviation. Equal candidates go to the lower code.

`tests/test_lower_limit.py` runs `benches/lower_limit.control` in ngspice on gain tables of its own and compares its V_low with that of `inura.equations.lower_limit`: a smooth rise, a gain that falls 3 dB between V_high and the table point below it, and one that crosses the edge twice. On the second table the search before the review repairs, which began its walk at the table point below V_high, printed no V_low in a run of 2026-12-23, where both now give 0.7712 V.

| Figure | How `inura.post` computes it |
|---|---|
| tracking_error_mv | The worst distance of VGB from V_target. VGB is interpolated linearly in dB between the held powers, the nine levels and the two meeting powers, with the last hold of each power standing for it. The distance is read every 0.05 dB, at the two powers where V_target meets V_low and V_high, and at every hold inside the range. There is no value where the cycle-averaged VGB moves by more than 0.5 mV over the last 60 ns of any hold inside the range. |
| gain_deviation_db | The worst difference between the gain at the VGB of each hold inside the range, from the AC table of step 3, and the gain at V_high. |
| current_ratio | The mean drain current at the lowest level over that at the top. |
| residue_mv | The largest deviation of VGB from its mean over the last 20 cycles of any hold, the level above the top included. |
| settling_us | The longer of the settling times after the steps up to the top and back down. |
| bias_current_ua | The largest mean VDD current of any hold. |
| stress_v | The largest peak V_DS, V_DG or V_GS of MD over the holds inside the range. |
| input_range_db | The span of the held powers, from the lowest level to the top. |
| trim_code | The chosen code, printed and not judged. |

The post script also prints G_m, V_i, V_high, V_low and G of the die, VGB of each hold of the chosen code, and `least_rise_mv`, the least rise of VGB from one held power to the next through the level above the top.

Settling follows the plan's rule on VGB averaged over each whole carrier cycle. The final value is the mean of the last 20 cycles of the hold, and the settling time runs from the step to the end of the last cycle whose average lies more than 3 mV from it. The figure has no value where the average still moves by more than 0.1 mV over the last 0.1 us of the hold, or where no cycle after the step leaves the 3 mV band. With holds of 0.3 us, the rule decides only for tails of a few tens of ns. A tail of 100 ns after a step of 100 mV still drifts by 8.5 mV over the last 0.1 us, so it reads as no value, and `tests/test_post.py` shows both cases.

## Code prediction under carrier

The deck runs one staircase where it can. Node A at no input can't see the detector's gate swing, which capacitance at DETECTOR_GATE changes, so the deck reads node A under carrier at the die's own a_low and predicts the code from that (review finding K2). The knee line on node A at no input only chooses which two neighbouring codes to probe. The carrier line, which `inura characterise` fits on its code sweep at tt, ss and ff, gives node A under carrier that puts the knee at a_low. The characterisation page gives both lines and the readings behind them.

The table gives how the deck decides, by the fraction of the predicted code above the code below it.

| Predicted code | Staircases | `staircase_reason` |
|---|---|---|
| at or below 0, or at or above 7 | the end code alone | 1 |
| fraction below 0.25 or above 0.75 | the nearest code alone | 1 |
| fraction from 0.25 to 0.75, ends excluded | both neighbours | 2 |
| a single code whose VGB at no input lies below V_low | that code and the one above it | 3 |

The third case stays until the floor no longer chooses the code (review finding K1). `tests/test_prediction.py` runs both control scripts in ngspice on readings of its own, with a case just past each quarter, a probe hold just past the drift rule in both signs, and missing or garbled readings.

ngspice evaluates every term of a condition in its control language, so the scripts index the codes only inside a test of the index. Before 2026-12-24 the deck's raise loop read the codes at index -1 in every run with one staircase, and ngspice warned of the index and read code 0. The loop's outcome did not change, since the index test in the same condition was false, but sign-off fails a run on that warning, and the first 2-core CI of 2026-12-24 failed 21 of its 43 tracking runs that way. `inura run` now fails a run on the warning too (`tests/cases/index_out_of_range.cir`), and `tests/test_prediction.py` catches the old loop.

`inura run benches/tracking.sp --corner tt ss ff` with `python -m inura.post tracking` on each run folder, on 2026-12-23 on the schematic, gave the figures below. The code sweep of `inura characterise` of the same day runs the staircase at all eight codes at each corner, and gives the best code among those that hold the gain row.

| Corner | Predicted code | Staircases and why | Chosen code, tracking error (mV) | Best code of the sweep, its error (mV) | Loss (mV) |
|---|---|---|---|---|---|
| tt | 1.90 | 2 alone, clear | 2, 25.0 | 2, 25.3 | 0 |
| ss | 4.11 | 4 and 5, code 4 below V_low at no input | 4, 26.4 | 4, 26.6 | 0 |
| ff | 0.10 | 0 alone, clear | 0, 27.4 | 0, 26.7 | 0 |

At each corner the deck chooses the sweep's best code, so the prediction loses nothing there. The two columns of errors differ by up to 0.7 mV, since the deck fits its own die and holds the levels in the tracking order, where the sweep takes the characterisation's figures and holds them in rising order. The study over the 40 samples belongs to the calibration step.

Under mismatch the prediction can miss. In the sign-off of 2026-12-24 on the schematic, samples 3, 9, 18, 24 and 27 read 30.0 to 33.8 mV, each at code 2 alone with a prediction clear of a midpoint. Copies of the decks of samples 3, 9 and 18 with codes 1 and 3 forced gave these figures.

| Sample | Predicted code | Code 1 (mV) | Code 2, chosen (mV) | Code 3 (mV) |
|---|---|---|---|---|
| 3 | 1.99 | 36.2, gain 1.001 dB | 30.5 | 29.2 |
| 9 | 1.80 | 28.8 | 33.8 | 38.8 |
| 18 | 2.09 | 26.8 | 31.6 | 36.7 |

Each die's best code lay one code from the chosen one, so a reading at a_low does not place these dies' knees within half a code. `spec:tracking_error_mc/schematic` lists them.

The review's case adds 15 fF from DETECTOR_GATE to VSS at ff, about what routing adds to the 7.5 fF that the extracted detector cell already holds there. `doc/detector_gate_15ff.patch` adds it to a copy of the tree, and the run follows.

    mkdir -p build/exp/k2 && rsync -a --exclude build --exclude .venv --exclude .git ./ build/exp/k2/
    cd build/exp/k2 && patch -p1 < doc/detector_gate_15ff.patch
    ../../../.venv/bin/inura run benches/tracking.sp --corner ff
    cp build/runs/tracking/stdout.txt build/runs/tracking/run.log
    SIGNOFF_DIR=build/runs/tracking ../../../.venv/bin/python -m inura.post tracking

On 2026-12-23 node A under carrier read 822.9 and 795.0 mV at codes 0 and 1, against the carrier line's 810.1 mV, so the deck predicted code 0.46 and ran both codes. Code 0 read 31.8 mV and code 1 27.4 mV, and the post script chose code 1, the code that the review found best. The same codes without the capacitor read 812.1 and 784.2 mV, and the prediction was 0.10. The capacitor thus moved the prediction by 0.36 of a code, where the best code moved by about one, and code 1 ran only because the prediction fell near the midpoint. `test:prediction_gate_capacitance` lists that margin.

## Meeting holds

The meeting holds keep the kink of V_target. Without them, where V_target meets V_high between the two highest levels, the straight line between the levels cuts the corner, and a staircase that sits on V_target at every level still reads an error there. `tests/test_post.py` puts VGB on V_target at every hold of the synthetic die of review finding R6, whose V_target meets V_high 1.04 dB below the top. The nine levels alone read 27.4 mV. With the two meeting holds the die reads 3.2 mV, the widest chord of V_target between held powers, from 5 dB to 2.5 dB below the top.

`tests/test_benches.py` runs the deck's first five steps on the block's schematic at tt, ss and ff, with the deck's own control scripts and its rest left out, and checks the order, lengths and amplitudes of the holds. Python computes each meeting power again from the printed sweeps with `inura.fit` and `inura.equations.input_dbm_at`.

| Corner | V_low meeting, deck (dB) | V_low meeting, Python (dB) | V_high meeting, deck (dB) | V_high meeting, Python (dB) |
|---|---|---|---|---|
| tt | -8.08644 | -8.08655 | -1.03828 | -1.03827 |
| ss | -8.98324 | -8.98325 | -2.01351 | -2.01351 |
| ff | -7.24631 | -7.24623 | -0.08679 | -0.08680 |

The two agree within 0.00011 dB, against the 0.01 dB that the post script allows. At ff the V_low meeting lies above the level 7.5 dB below the top, so the deck holds it after that level.

## Hold lengths

The settling holds after the two 10 dB steps last 0.3 us, and the rule reads the drift over their last 0.1 us against 0.1 mV. The other holds stay at 0.15 us with the 60 ns movement window, since levels of 0.1 us moved VGB by up to 2.5 mV over their last 40 ns at ss in a review run of the plan.

`inura run doc/hold_check.sp --corner tt ss ff` holds the same lengths with an ideal source at RF_IN, at codes 0 and 7. The run of 2026-12-23 on the present schematic, with the trim units and the floor copy, gives the figures here. The starting-sizes page gives its movement over the last 60 ns of every hold, at most 0.33 mV. The drift of cycle-averaged VGB over the last 0.1 us of the two settling holds is below.

| Corner | Code | Top level, after the step up (mV) | 10 dB below, after the step down (mV) |
|---|---|---|---|
| tt | 0 | 0.0043 | 0.0015 |
| tt | 7 | 0.0019 | 0.0003 |
| ss | 0 | 0.0100 | 0.0053 |
| ss | 7 | 0.0014 | 0.0007 |
| ff | 0 | 0.0027 | 0.0004 |
| ff | 7 | 0.0014 | 0.0002 |

Every settling hold drifts by at most 0.010 mV, against the rule's 0.1 mV. The earlier run on the schematic with the series trim ladder read at most 0.027 mV, at ff and code 0.

## Long holds

To check that the holds are long enough, run the tracking bench with every hold four times longer.

    mkdir -p build/exp
    sed 's/ hold_scale = 1$/ hold_scale = 4/' benches/tracking.sp > build/exp/tracking_long.sp
    .venv/bin/inura run build/exp/tracking_long.sp
    cp build/runs/tracking_long/stdout.txt build/runs/tracking_long/run.log
    SIGNOFF_DIR=build/runs/tracking_long .venv/bin/python -m inura.post tracking

The table compares that run with the same commands on an unchanged copy of the deck, both at tt on the block's schematic with the shared settings, on 2026-12-23. Both chose code 3.

| Hold | Level against the top (dB) | VGB, sign-off's holds (mV) | VGB, holds four times longer (mV) |
|---|---|---|---|
| 1 | -10 | 591.018 | 591.018 |
| 2 | 0 | 769.017 | 769.017 |
| 3 | -10 | 591.018 | 591.018 |
| 4 | -20 | 550.615 | 550.612 |
| 5 | -17.5 | 554.265 | 554.265 |
| 6 | -15 | 560.689 | 560.690 |
| 7 | -12.5 | 571.881 | 571.881 |
| 8 | -8.086, V_low meeting | 613.770 | 613.772 |
| 9 | -7.5 | 622.527 | 622.528 |
| 10 | -5 | 670.317 | 670.323 |
| 11 | -2.5 | 729.547 | 729.524 |
| 12 | -1.038, V_high meeting | 758.333 | 758.332 |
| 13 | +6 | 771.834 | 771.836 |
| tracking error (mV) | | 76.773 | 76.775 |
| settling (us) | | 0.071 | 0.071 |

The held values agree within 0.023 mV and the tracking error within 0.002 mV, so VGB at the end of each of sign-off's holds lies within 0.023 mV of its value after a hold four times longer. The unchanged copy gives the same figures as `signoff sim ... tracking --schematic --corner tt --samples 0` on the same day.

## Trim and PAE benches

The trim bench reads VGB and the VDD current at no input at each code. It prints the least step between neighbouring codes and the span from code 0 to code 7.

The PAE bench drives the port at the level 10 dB below the top, at code 4. It runs 0.3 us with the adaptive bias and 0.3 us with VGB forced at the die's V_high, from the same line fit as the tracking bench, and reads each over its last 20 cycles. PAE is the output power in the 50 ohm load less the port's available power, over the driver's DC power from its supply. The bench prints both and their ratio.

## Figures on the schematic

The figures below come from the sign-off that `bash .ci/run` ran on a fresh clone on 2026-12-23, with the staircase that holds the two meeting powers and the settling holds of 0.3 us, on the block's schematic with the sizes of the starting-sizes page and MT at 3.24 um. The tracking figures are those of the chosen code. The block has since gained the threshold replica, the lower clamp and the crest-following detector, and the shape page gives the sign-off on that schematic.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| tracking error (mV) | 30 at most | 76.8 | 70.4 | 81.2 |
| gain deviation (dB) | 1 at most | 0.898 | 0.872 | 0.923 |
| current ratio | 0.5 at most | 0.446 | 0.458 | 0.439 |
| residue (mV) | 5 at most | 1.69 | 1.24 | 2.35 |
| settling (us) | 5 at most | 0.071 | 0.083 | 0.060 |
| bias current (uA) | 200 at most | 117.3 | 101.8 | 135.7 |
| stress (V) | 1.5 at most | 1.361 | 1.377 | 1.376 |
| input range (dB) | 20 at least | 20 | 20 | 20 |
| trim step (mV) | 2 at least | 10.1 | 9.7 | 10.0 |
| V_low and V_high meetings (dB from the top) | | -8.09 and -1.04 | -8.98 and -2.01 | -7.25 and -0.09 |
| chosen code, and the candidates | | 3, of 3 and 4 | 4, of 4 alone | 2, of 2 and 3 |
| PAE ratio 10 dB below the top | 1.8 at least, stretch | 1.40 | 1.37 | 1.43 |

Over the 40 mismatch samples at tt, the tracking error reads 69.4 to 79.1 mV, the gain deviation 0.87 to 0.96 dB, the current ratio 0.423 to 0.461, the residue 1.58 to 1.76 mV, the settling 0.071 to 0.073 us, the bias current 114.2 to 120.7 uA and the trim step 9.76 to 10.35 mV. The meeting powers lie from -8.15 to -8.04 dB and from -1.19 to -0.93 dB, all inside the range, so the post script printed no note. It chose code 1 for 2 samples, code 2 for 18, code 3 for 16 and code 4 for 4, and every sample had a qualifying code.

The earlier sign-off of the same day, with the nine levels alone and settling holds of 0.5 us, read the tracking error as 78.1, 72.0 and 82.0 mV at tt, ss and ff and 70.8 to 80.5 mV over the samples. Every other row read as above, to the digits given. The tracking error falls by 0.8 to 1.6 mV, because VGB is now held at the two meeting powers, where the nine levels alone interpolated across the kink of V_target.

Only the tracking error misses. At tt the chosen code puts VGB 13.6 mV above V_low at the lowest level, and the detector then raises VGB steadily while V_target stays at V_low up to 8.09 dB below the top. VGB reads 591.0 mV at 10 dB below the top against V_target of 537.0 mV, and 613.8 mV at the V_low meeting. The sizing step has to hold VGB near V_low at the low levels and move the detector's rise to where equation (2) leaves V_low.

## Review findings as runs

These runs cover the design review's findings R1 to R5 on the schematic. The design review page gives each row.

| Finding | Run | Result |
|---|---|---|
| R1, VGB rises through the levels | tracking bench in sign-off | VGB rises from each held power to the next, the meeting powers among them, and through 6 dB above the top, by at least 2.82, 0.43 and 1.37 mV at tt, ss and ff, and by at least 1.99 mV over the 40 samples |
| R2, offset against the trim span | trim bench in sign-off, 40 samples | VGB at code 4 lies from 14.8 mV below to 14.1 mV above the nominal die, sigma 6.69 mV, against a span of at least 80.7 mV. Every sample's codes reach from at most 528.2 mV to at least 582.6 mV, around V_low of 537.0 mV |
| R3, VDD current by hand | `inura run doc/branch_currents.sp --corner ff` and `inura run benches/trim.sp --corner ff`, 2026-12-23 | 111.4 uA by hand against 111.3 uA simulated, at no input and code 7 |
| R4, stress by hand | tracking bench in sign-off and `inura characterise` | 1.361, 1.377 and 1.376 V against VDD + I_D(V_high) Z_opt of 1.407, 1.375 and 1.450 V |
| R5, residue with CD opened | `inura run doc/residue_without_cd.sp --corner tt ss ff` | 11.7, 10.1 and 13.8 mV at the top level against 0.85, 0.63 and 1.17 mV as drawn |

The hand calculation of R3 takes the node voltages of `inura run doc/branch_currents.sp --corner ff` of 2026-12-23, at no input and code 7. Each resistor follows the kit's formula at the best-case sheet resistance, 234 ohm a square with 140 ohm of heads for rppd and 1020 ohm a square with 320 ohm of heads for rhigh, over the width plus 6 nm for rppd and less 40 nm for rhigh. XMCL7 and XMCOPYMIRROR1 feed resistors to ground, so their currents come from the voltages across XRCL and XRCOPY. The other transistors take the currents that the run prints from the operating point.

| Branch from VDD | Resistance | Voltage across it | Current |
|---|---|---|---|
| R1 to node A | 39.15 kohm | 1.2 - 0.9390 V | 6.67 uA |
| RB0 to REFERENCE | 533.61 kohm | 1.2 - 0.2594 V | 1.76 uA |
| the seven trim units XMT0A to XMT2D to REFERENCE, from the run | | | 3.88 uA |
| R2 to CONTROL | 106.73 kohm | 1.2 - 0.5135 V | 6.43 uA |
| XRFEEDHIGH (rhigh) to FEED | 27.22 kohm | 1.2 - 1.1240 V | 2.79 uA |
| XRFLOORTOP to FLOOR | 266.81 kohm | 1.2 - 0.5492 V | 2.44 uA |
| XMCOPYMIRROR1, through XMCOPY and XRCOPY | 115.63 kohm | 0.0491 V across XRCOPY | 0.42 uA |
| XMCOPYMIRROR2 into FLOOR, from the run | | | 0.44 uA |
| XMCL7, the clamp's bias, through XRCL | 80.06 kohm | 0.6064 V across XRCL | 7.57 uA |
| XMCL3, the clamp's tail, from the run | | | 19.41 uA |
| RBUF (rhigh) to the buffer's bias | 432.39 kohm | 1.2 - 0.2210 V | 2.26 uA |
| MBUF3 and MBUF4, the buffer's tail, from the run | | | 57.34 uA |
| sum | | | 111.42 uA |

The run gives 111.29 uA for the whole VDD current, 0.12% less than the sum, and the trim bench gives the same 111.29 uA at ff and code 7. The run prints 7.66 uA for XMCL7 and 0.43 uA for XMCOPYMIRROR1, within 1.2% of the hand figures. The earlier run, on the schematic with the series trim ladder and without the lower clamp and the threshold replica, read 117.52 uA by hand against 118.05 uA.

## Timing

One tracking run with two candidates takes 129 s of wall time on the block's schematic at tt (`signoff sim ... tracking --schematic --corner tt --samples 0` on 2026-12-23), for 4.8 us of transient, which is 26.8 s per simulated us with the DC and AC steps included. The whole `bash .ci/run` on a fresh clone took 1045 s on 8 cores, 840 s of it in the spec check. The timing page projects a whole sign-off of 94.6 min on 2 cores at the rate of the block with extracted leaf cells, against the plan's 40 min, and names the next lever.
