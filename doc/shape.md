# Shape of the VGB curve

This page describes how the block shapes VGB against input power, the bound that any shape of rise can reach against the equation (2) target, and the first design of the knee. The target, written in terms of the source's open-circuit amplitude a, is a hinge. It stays flat at V_low up to a_low, rises along a straight line of slope s, and stops at V_high. The plan's section The shape of the curve explains why a rise that starts at no input can't meet the 30 mV row, and this page gives the figures behind that and what the present design reaches.

## The block's knee

The knee is made by four parts of the block's schematic.

| Part | Devices | What it does |
|---|---|---|
| threshold replica | XMREPLICA (sg13_lv_nmos, W 20 um, L 0.13 um, 2 fingers), fed from VDD by XRFEEDHIGH (rhigh) and XRFEED (rppd), and by R3 and the floor divider | sets node T one driver-stage threshold above ground, the base of both clamps |
| floor divider | XRFLOORTOP and XRFLOORBOTTOM | sets node FLOOR at 0.28 of the span from node T to VDD |
| lower clamp | XMCL1 to XMCL7 and XRCL | compares VGB with FLOOR in a PMOS pair and, when VGB falls below FLOOR, injects current through XMCL6 into the source of M2, which turns M2 down and lifts CONTROL |
| detector | M1 and M1R of `detector_core` (two units each of W 8 um, L 1 um), XRS1 and XRS1R of 12 kohm, and XCS of 1 pF across XRS1 | turns the carrier into a mean current that follows the crest of the gate swing |

The clamp senses VGB after the buffer, so the buffer's offset is divided by the loop gain of the clamp. Its gain is finite, because the pair's transconductance and the resistance at CONTROL set a loop gain of a few, so each trim code still moves VGB at no input a little. The capacitor XCS holds the source of M1 at the carrier, so M1 conducts near the crest of each cycle and its mean current grows nearly linearly with the amplitude once the swing exceeds its bias. Without XCS the source followed the gate through the gate-source capacitance of M1 and the detector barely rectified.

## The bound of a shape

`inura shape` computes the least worst error of four simple rises against the hinge, on a 0.05 dB grid over the 20 dB range, with an ideal upper clamp at V_high and VGB never below V_low. SciPy's Nelder-Mead search minimises the worst error from fixed starts, and a search that reaches its count of evaluations fails instead of giving a bound. The knee of a hinge is the softplus, s w ln(1 + exp((a - a_knee)/w)), with width w. Each rise is measured from its value at the lowest level, so VGB sits exactly on V_low there. Measured from no input instead, the square law reads 1.5 to 2.0 mV higher.

| Rise of VGB above its floor | tt (mV) | ss (mV) | ff (mV) |
|---|---|---|---|
| square law, k a^2 | 37.2 | 34.8 | 39.1 |
| exponential, k (exp(a/a0) - 1) | 24.7 | 23.0 | 26.3 |
| hinge with a soft knee 20 mV wide in a | 8.4 | 8.7 | 8.1 |
| hinge with a soft knee 40 mV wide in a | 14.8 | 15.0 | 14.5 |

These figures come from `inura shape` on the characterisation figures of 2026-12-23 that the plan used, of which `tests/cases/plan_figures` keeps a copy for the tests. The characterisation of the new schematic moves the top level to -2.6 dBm and raises the gain, so `inura shape` on the present `benches/characterisation.toml` reads slightly different figures. Eleven of the twelve agree with the plan's table within 0.1 mV. The exponential at ff reads 26.3 mV against the plan's 27.0 mV. Its minimum over k and a0 is narrow, and moving a0 by 2% from the best adds 0.4 to 1.1 mV, so a search that stops early reads high. The 26.3 mV is reached by a real curve (k = 6.23 mV, a0 = 0.118 V), which the tests check. The slope at tt comes out as 1.012 V/V, where the plan gives 1.013. The tests in `tests/test_shape.py` read the hinge target itself as 0, refuse a curve that dips 1 mV below V_low, and hold each figure within 0.5 mV of the plan's.

## The threshold replica

`inura characterise` reads node T with node B held at 0 V, so that M2 is off as at the upper clamp. `doc/threshold_replica.sp` holds the replica on its own with its first feed, and the block shares that feed among XRFEED, R3 and the floor divider.

| Corner | Stage V_i (V) | Node T (V) | T - V_i (mV) |
|---|---|---|---|
| tt | 0.3477 | 0.3503 | +2.6 |
| ss | 0.3994 | 0.4031 | +3.7 |
| ff | 0.3027 | 0.3038 | +1.1 |
| sf | 0.3758 | 0.3784 | +2.5 |
| fs | 0.3225 | 0.3251 | +2.5 |

The replica holds 3 mV at tt and ff and misses it by 0.7 mV at ss. On its own, with its first feed, it tracked V_i within 0.35 mV at all five corners. In the block R3 and the floor divider also feed node T, and node T is soft, about 4.5 mV per uA, so the share of the feed that the block's resistors carry moves it. Node T also sits lower at no input than at the upper clamp, because M2 then pulls CONTROL down and R3 carries less current into T. The upper clamp sits 0.1 mV below V_high at tt, 3.2 mV below it at ss and 2.5 mV above it at ff. A buffered node T would remove both effects. A follower tried during the replica's design was only three times stiffer and was not finished.

## The floor

The plan asks for a floor at the largest corner ratio (V_low - V_i)/(VDD - V_i), 0.224 at ss, plus 2.5 sigma of the floor's own mismatch. VGB at no input sits below FLOOR by the clamp's gain times the distance from CONTROL to FLOOR, so the fraction must exceed the corner ratio by more than the mismatch margin. Scratch staircase runs during the design, which are not committed, put VGB at no input below V_low at ss with a fraction of 0.265, and the schematic takes 0.28. The floor's own sigma was not computed, so the fraction does not follow the plan's rule yet. `inura characterise` of 2026-12-23 gives VGB at no input of 538.9 to 551.7 mV at tt over the codes (V_low 536.9 mV), 568.0 to 586.0 mV at ss (V_low 578.6 mV) and 513.3 to 522.9 mV at ff (V_low 499.5 mV). So the floor holds within 8 mV of V_low at tt for codes 0 to 5, lies below V_low at ss except at codes 6 and 7, and lies 14 to 23 mV above V_low at ff. VGB at no input moves by only 0.5 to 0.8 mV between the low codes at tt, so the trim step row misses.

## Knee and slope by hand

The gate swing of M1 is the RF_IN swing divided by the capacitors. At resonance RF_IN swings 1.44 times the open-circuit amplitude at tt (the 83.6 ohm reactance of RF_IN over the 57.2 ohm loop), and CDET of 0.5 pF over CAT of 0.05 pF and about 0.15 pF of M1's gate gives 0.5/0.7, so the gate swings about 1.03 times a. Once M1 conducts only near the crest, its source follows the crest, and its mean current grows by 1/XRS1 for each volt of gate swing, 83 uA/V. R1 of 40 kohm and the gain of M2's stage, the 60 kohm of R2 and R3 in parallel over RM2 of 64 kohm and M2's own 1/gm near 40 kohm, about 0.58, turn that into 1.03 x 83 uA/V x 40 kohm x 0.58 = 2.0 V/V at CONTROL if the crest were followed fully. The plot below shows the rise above the knee shallower than V_target at every corner, against s of 0.96 to 1.06 V/V. The crest is followed only in part at these swings, since M1's overdrive at the crest is comparable with the swing itself, so the hand figure is an upper bound and the sizing step must take the slope from simulation.

The knee lies where CONTROL crosses FLOOR. The trim moves the reference current of M1R from about 1.4 to 5 uA, which moves node A at no input and with it the distance from CONTROL to FLOOR. The characterisation's knee line reads the amplitude where the clamp's injection falls below 10 nA. It gives 0.193 V at code 7 and 0.263 V at code 0 at tt, 0.181 and 0.263 V at ss and 0.195 and 0.263 V at ff, against a_low of 0.184, 0.165 and 0.204 V. At tt and ss no code places the knee at a_low.

## Curves

![VGB against input power at tt, ss and ff for codes 0, 4 and 7, with V_target](shape.png)

`doc/shape_plot.py` draws this plot. It runs the block's schematic through a staircase of input powers 1.25 dB apart at each corner and code, and the figure shows the cycle-averaged VGB of each hold beside V_target. The plot is generated and committed with its script.

## Sign-off on the schematic

`signoff run signoff/adaptive_bias_driver.toml` of 2026-12-23 ran the benches on this schematic at tt, ss and ff and over 40 samples at tt. Each figure is that of the code the tracking deck chose.

| Row | tt | ss | ff | 40 samples | Limit |
|---|---|---|---|---|---|
| tracking error (mV) | 52.0, code 1 | 35.5, code 6 | 43.1, code 0 | 34.7 to 59.3 | 30 at most |
| gain deviation (dB) | 0.969 | 0.969 | 0.893 | 0.91 to 0.98 | 1 at most |
| current ratio | 0.443 | 0.425 | 0.483 | 0.437 to 0.457 | 0.5 at most |
| residue (mV) | 1.63 | 1.20 | 2.25 | 1.53 to 1.70 | 5 at most |
| settling (us) | 0.058 | 0.077 | 0.059 | 0.056 to 0.073 | 5 at most |
| bias current (uA) | 101.3 | 87.7 | 122.1 | 95.3 to 104.1 | 200 at most |
| trim step (mV) | 0.50 | 0.085 | 0.37 | 0.47 to 0.55 | 2 at least |
| stress (V) | 1.365 | 1.376 | 1.374 | | 1.5 at most |

The residue stays within the 3 mV design target. The bias current's 150 uA design target at ff, top level, code 7 was not measured on this schematic. The sign-off's run at ff chose code 0. The plot run's worst distance from V_target over its held powers, which also counts the hold 6 dB above the top, is 53.8, 36.0 and 66.3 mV at tt for codes 0, 4 and 7, 65.4, 49.9 and 51.3 mV at ss and 40.6, 40.4 and 81.7 mV at ff. So the deck's candidate rule picked a worse code than code 4 at tt.

## What is not done

The tracking error misses 30 mV. The knee sits above a_low at tt and ss for every code, the rise above the knee is 10 to 40% shallower than the target, and VGB rises by 20 to 40 mV below the knee through the clamp's gain. The trim step row misses, the replica misses 3 mV at ss by 0.7 mV, the floor's own mismatch is not computed, and the deck's candidate rule still reads VGB at no input. `signoff/pending` lists each of these.
