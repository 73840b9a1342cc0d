# Benches

Sign-off measures the block with three ngspice decks in `benches/`. Each deck includes `benches/network.inc`, which `inura characterise` writes, and feeds every supply from `{vdd}`, so sign-off can run it at each corner and mismatch sample. Until the block is laid out, sign-off runs the benches on the block's schematic and holds the schematic to each row.

| Bench | Deck | Figures |
|---|---|---|
| tracking | `benches/tracking.sp`, then `python -m inura.post tracking` | tracking_error_mv, gain_deviation_db, current_ratio, residue_mv, settling_us, bias_current_ua, stress_v, input_range_db, trim_code |
| trim | `benches/trim.sp` | trim_step_mv, trim_span_mv |
| pae | `benches/pae.sp` | pae_ratio_backoff |

To run one bench at one corner while you work, use `signoff sim signoff/adaptive_bias_driver.toml tracking --schematic --corner tt --samples 0`. Leave out `--samples 0` to add the 40 mismatch samples at tt.

## Tracking bench

The deck measures one die and prints raw values. `inura.post` then computes every figure with the Python code of the tool, so each equation, fit and selection rule has one implementation, except the line fit, the target and the rule for a second staircase, which the deck needs before it can choose its staircases. `inura.trim` holds that rule in Python too, for the sizing evaluator, and `tests/test_neighbours.py` runs both on the same cases.

| Step | What the deck does |
|---|---|
| 1 | Forces VGB through 1 mohm, sweeps it from 0 V to VDD in 5 mV steps and prints the drain current. |
| 2 | Fits G_m and V_i with `benches/line_fit.control`, the fit of `inura.fit` in ngspice's control language, for V_high. |
| 3 | Runs AC at 61 forced biases from 0.3 to 0.9 V with `benches/bias_limits.control` and prints the load's amplitude for a unit port amplitude. It then finds V_low with `benches/lower_limit.control`, walking down from V_high itself to the first bias where the gain is 1 dB below its value at V_high, as `inura.equations.lower_limit` does. |
| 4 | Inverts equation (2) with `benches/meeting_powers.control`, as `inura.equations.input_dbm_at` does, and prints the two powers where this die's V_target meets V_low and V_high as `meeting_low_offset_db` and `meeting_high_offset_db`, in dB from the top level. |
| 5 | Reads the code sweep of `benches/code_sweep.control`, which `inura characterise` writes, and with `benches/sweep_weights.control` weighs its corners by this die's fitted V_i, linearly between the two corners around it, or the end corner alone beyond them. It prints each weight as `sweep_weight_tt` and so on. |
| 6 | Releases VGB and prints VGB and node A at no input at each of the eight codes. |
| 7 | Computes this die's a_low from the V_low meeting power and, with `benches/probe_codes.control`, the knee line's node A at no input at a_low. It takes as probe codes the first code whose node A lies at or above that value and the next code, or the end pair where no pair brackets it. |
| 8 | Holds the port at a_low for 0.15 us from the no-input point at each probe code, and prints node A over the last 20 carrier cycles and 60 ns before. A probe pair where either node A moves by more than 0.5 mV over the last 60 ns runs again from the no-input point with holds 4 times longer, 0.6 us and then 2.4 us, and the deck prints each try's hold as `probe_stop_try0` onwards and their number as `probe_tries_run`. Where the third try still moves, it prints `prediction_settled = 0`, and no staircase runs. |
| 9 | With `benches/prediction.control` it interpolates, between the two readings, the code whose node A under carrier meets the carrier line's value at a_low, and prints it as `knee_code`. It adds the weighed offset to the best code as `code_offset` and prints the sum as `first_code_predicted` and its nearest code within the range as `candidate_first`. |
| 10 | Orders the staircase with `benches/staircase.control`, writes its envelope into the port's source, and prints the stop and level of each hold. |
| 11 | Runs the staircase at the first code, prints the mean VGB, VDD and drain currents and the peak voltages across MD over the last 20 carrier cycles of each hold, and writes VGB on an even time grid to `vgb_codeN.txt`. |
| 12 | With `benches/neighbours.control` it predicts the curves of the codes next to the first from that staircase and the sweep's local steps, and prints their tracking errors by the post script's rule and their lowest levels as `predicted_error_codeN_mv` and `predicted_lowest_codeN`. It decides on a second staircase by the rule below, prints `candidate_second`, `staircase_reason` and `staircase_count`, and runs the second staircase as in step 11. |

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

## First code and second staircase

The deck runs one staircase where its own evidence allows. Node A at no input can't see the detector's gate swing, which capacitance at DETECTOR_GATE changes, so the deck reads node A under carrier at the die's own a_low (review finding K2). The knee line on node A at no input only chooses which two neighbouring codes to probe. The carrier line gives node A under carrier at the knee code, the code whose floor clamp injects 10 nA at a_low, so the probes place the die's knee code. The knee code is not the best code, because the error where the target meets V_high moves with the code too (review finding M1). `inura characterise` therefore gives each corner's offset from the knee code to its best code, and the deck runs first the nearest code to its knee code plus its weighed offset. The characterisation page gives both lines, the offsets and the sweep behind them.

The first staircase then corrects the prediction. The code sweep gives VGB of every code at each held power at tt, ss and ff, so the step of VGB between two neighbouring codes is known at each power, and it is not constant in code (review finding M2). The deck adds those local steps to its own staircase's VGB to predict the curves of the codes one above and one below, and reads their tracking errors and lowest levels. The table gives how it decides. A first code at the end of the range has one neighbour only.

| Case | Staircases | `staircase_reason` |
|---|---|---|
| the first code's lowest level lies at or above V_low, and no neighbour is predicted better by more than 1 mV with its predicted lowest level at or above V_low | the first code alone | 1 |
| the first code's lowest level lies at or above V_low, and a neighbour is predicted better by more than 1 mV with its predicted lowest level at or above V_low | the first code and that neighbour, the larger gain of two and the lower code of equal gains | 2 |
| the first code's lowest level lies below V_low | the first code and, for the gain row (review finding M3), the first code above it whose lowest level the local steps predict at or above V_low, or code 7 where none does | 3 |
| the same at code 7 | code 7 alone | 4 |

A neighbour whose predicted lowest level lies below V_low could not hold the gain row, so it does not count as better. The post script then chooses among what ran, by its rule of the least tracking error within 1 dB of gain. No rule raises a code because of the floor (review finding K1), and none looks at the fraction of the knee code. The threshold of 1 mV stands until the calibration study measures the prediction's error over the samples.

`tests/test_neighbours.py` runs `benches/neighbours.control` in ngspice and `inura.trim.decide` on the same made-up staircases and sweeps, and compares their decisions and predictions. Its cases hold a neighbour predicted better by 1.5, 0.5, 1.001 and 0.999 mV, better neighbours above and below in both orders, a neighbour whose floor step takes it under V_low, a first code 0.5 mV under V_low whose code above reads 5 mV worse, which runs both and is chosen for the gain row, a first code 4 mV under V_low that climbs two codes to the first one predicted to hold V_low, or to code 7 where none does, and the tt die of review finding M1, which runs code 2 first at 26.9 mV at a_low and -20.4 mV at the V_high meeting and must also run code 1. Missing, garbled and short sweeps fail in both. `tests/test_prediction.py` covers the first code, a probe hold just past the drift rule, and missing or garbled readings.

`inura calibrate neighbours` is the second simulation of the prediction. It runs the tracking deck at tt, ss and ff on the schematic, then with the first code forced to each code next to the one the rule chose, and prints each neighbour's predicted error beside the error that its own staircase measured. A forced run sets the threshold to 1 V, so that it runs a second staircase only for the gain row. The same study forces codes 3 and 4 at tt, on the nominal die and on the mismatch draw of seed 3, since review finding M2 named that pair. Its run of 2026-12-25 gave the figures below.

| Corner | Die | First code | Its error (mV) | Neighbour | Predicted (mV) | Measured (mV) | Measured less predicted (mV) |
|---|---|---|---|---|---|---|---|
| tt | nominal | 1 | 24.28 | 0 | 30.37 | 30.47 | 0.10 |
| tt | nominal | 1 | 24.28 | 2 | 26.90 | 26.88 | -0.02 |
| ss | nominal | 4 | 28.96 | 3 | 23.98 | 24.04 | 0.06 |
| ss | nominal | 4 | 28.96 | 5 | 38.26 | 38.11 | -0.14 |
| ff | nominal | 0 | 24.20 | 1 | 30.23 | 30.24 | 0.01 |
| tt | nominal, code 3 forced | 3 | 34.73 | 4 | 46.37 | 46.36 | -0.02 |
| tt | seed 3, code 3 forced | 3 | 31.17 | 4 | 42.73 | 38.67 | -4.05 |

On the nominal die every prediction lies within 0.14 mV of the forced run, and each corner runs one staircase at the sweep's best code. At ss code 3 is predicted 4.98 mV better, but its predicted lowest level of 578.62 mV lies 0.10 mV under V_low, so it does not run. Its forced run reads a gain deviation of 1.0009 dB, so that run took code 4 as its second staircase for the gain row and ended there at 28.96 mV. On the mismatch draw the prediction of code 4 lies 4.05 mV off, because the draw's step from code 3 to code 4 differs from the nominal sweep's. That case is kept in `tests/test_neighbours.py`, where it fails, and `test:prediction_step_mismatch` lists it. `--cases tests/cases` writes the four runs of codes 3 and 4 and the sweep they used.

In the sign-off that `bash .ci/run` ran on a fresh clone of commit 9880385 on 2026-12-25, on the schematic, tt, ss and ff each ran one staircase at the sweep's best code and read 24.28, 28.96 and 24.20 mV, where main before it read 24.3, 29.0 and 24.2 mV. Over the 40 samples the tracking error read 22.41 to 27.66 mV and the gain deviation 0.948 to 0.9996 dB. `inura calibrate signoff --runs build/signoff/adaptive_bias_driver/spec/tracking` prints each run's decision, and the table sums them.

| Runs | Second staircase | Its reason | Chosen |
|---|---|---|---|
| tt, ss, ff and 16 samples | none | no neighbour predicted better by more than 1 mV | the first code |
| 15 samples | code 2, and code 3 for sample 25 | the lowest level of code 1 below V_low | the second code in each |
| 4 samples | code 0 | predicted better by 1.02 to 5.18 mV | code 0 in each |
| 5 samples | code 2 | predicted better by 2.11 to 3.93 mV | code 2 in each |

So 24 of the 43 runs ran a second staircase, against the plan's budget of one in seven, 6 of 43, and `test:second_staircase_budget` lists the miss. The 15 for the gain row come from the floor. tt's code 1 leaves its lowest level only 2.0 mV above V_low on the nominal die, and VGB at no input spreads with a sigma near 2.2 mV over the samples, so the floor issue's window is what removes them (review findings K1 and M3). The 9 neighbours predicted better each gained in the end, so the prediction of the first code, not the rule that corrects it, leaves them, and the calibration study is to measure how often. Sample 25, whose V_low lies 6.6 mV above the nominal die's, had codes 1 and 2 both under V_low, so the rule climbed to code 3, the first code above predicted to hold V_low, and read 25.24 mV at 0.989 dB. The rule's first version ran the code above alone and left that sample at 1.013 dB, past the gain row.

The corners' weights follow the die's fitted V_i, which mismatch in the driver's stage moves by -4.6 to +5.6 mV over the samples, so a sample takes up to 11% of ss's or ff's offset as well as tt's, although no process moved. Over the 40 samples the first code that the weights gave equals the one that tt's offset alone gives, except at sample 22, whose knee code of 3.78 gives code 2 with the weights and code 1 with tt's offset alone. That sample ran code 2 alone and read 23.47 mV.

The review's case adds 15 fF from DETECTOR_GATE to VSS at ff, about what routing adds to the 7.5 fF that the extracted detector cell already holds there. `doc/detector_gate_15ff.patch` adds it to a copy of the tree, and the run follows. The patch was made again on 2026-12-25 for the present netlist, whose attenuator the sizing search changed.

    mkdir -p build/exp/k2 && rsync -a --exclude build --exclude .venv --exclude .git ./ build/exp/k2/
    cd build/exp/k2 && patch -p1 < doc/detector_gate_15ff.patch
    ../../../.venv/bin/inura run benches/tracking.sp --corner ff
    cp build/runs/tracking/stdout.txt build/runs/tracking/run.log
    SIGNOFF_DIR=build/runs/tracking ../../../.venv/bin/python -m inura.post tracking

On 2026-12-25 the capacitor moved the knee code from 2.05 to 2.51 and the first code from 0.05 to 0.50, so the deck ran code 1 first, at 28.66 mV. The local steps predicted code 0 at 26.48 mV, 2.18 mV better, and its second staircase read 27.62 mV, so the post script chose code 0. Without the capacitor ff runs code 0 alone at 24.20 mV. On the sizes of 2026-12-23 the same capacitor had moved the best code from 0 to 1, where on the present sizes it leaves it at code 0, so the reading at a_low moves by half a code where the best code moves by none. `test:prediction_gate_capacitance` lists that.

ngspice evaluates every term of a condition in its control language, so the scripts index a vector only inside a test of the index. Before 2026-12-24 the deck's former raise loop read the codes at index -1 in every run with one staircase, and ngspice warned of the index and read code 0. Sign-off fails a run on that warning, and `inura run` now fails a run on it too (`tests/cases/index_out_of_range.cir`). An `if` condition also leaves the braces of a name such as `sweep_vgb_{$name}_code{$code}` in place, so `benches/neighbours.control` reads such a vector's length with `let` first.

Before 2026-12-25 the deck ran the nearest code to its prediction, both neighbours within a quarter of a code of their midpoint, and the code above one whose VGB at no input lay below V_low, raised further while the higher code lay below V_low. On the sizes of the SciPy search 36 of the 43 tracking runs of sign-off ran two staircases that way, every one for the midpoint (review finding L1). The timing page gives the cost.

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
