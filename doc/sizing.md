# Sizing

The sizing step searches the block's continuous sizes for the least worst tracking error over tt, ss and ff, as the plan's section The tool describes. This page covers its evaluator, the part that is built. The search itself, `inura size`, is not built yet, and `signoff/pending` lists it as `step:sizing_scipy`.

## The evaluator

`inura evaluate` gives the tracking curve and the tracking bench's figures of the schematic in `cells/` at tt, ss and ff. It runs in two batches of parallel ngspice runs, one thread each.

1. It runs the tracking deck, `benches/tracking.sp`, at each corner up to its staircase. That part fits the die's line, finds V_low, V_high and the meeting powers, probes two codes at a_low and chooses the codes of the staircase by the deck's own rule.
2. It then holds every power of the staircase at each chosen code, each power in its own transient of 0.3 us from the no-input point. These are the nine levels, the two meeting powers and 6 dB above the top. Each run prints the names that the tracking deck prints for a hold and writes VGB, so `inura.post` reads it by its own rule of a hold.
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
