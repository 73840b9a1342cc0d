# Characterisation

This page gives the driver's large-signal line, its bias limits and gain at every corner of the kit's cornerMOSlv library, the ideal networks of the benches, and the headroom of the block at tt, ss and ff. `inura characterise` writes it, together with `benches/network.inc` and `benches/characterisation.toml`, so do not edit it by hand. Run the command again after you change a schematic.

The figures below come from `inura characterise` run on 2026-12-23 on the schematics in `cells/`, with the shared settings (reltol 1e-4, KLU and a step of one 32nd of the carrier period).

## The driver's line and limits

The fit follows the plan's section The target curve. It takes I_D against the gate voltage with the drain at VDD, starts from the gate voltage at 100 nA times W/L, and fits a least-squares line over V_i + 0.1 V to V_high until V_i moves by less than 0.1 mV. The bare device is MD alone at the schematic's geometry, and the stage is MD with RS, which defines the target. V_high is (VDD + V_i)/2 of the stage. G is the transducer gain from the 50 ohm port to the 50 ohm load at V_high, and V_low is the gate bias below V_high where that gain is 1 dB lower, both with the networks below and VGB forced.

| Corner | Models | Device G_m (mS) | Device V_i (V) | Stage G_m (mS) | Stage V_i (V) | V_high (V) | V_low (V) | G (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | mos_tt, res_typ, cap_typ | 899.4 | 0.5473 | 43.18 | 0.3477 | 0.7738 | 0.5369 | 6.28 |
| ss | mos_ss, res_wcs, cap_wcs | 769.7 | 0.5775 | 38.84 | 0.3994 | 0.7997 | 0.5786 | 5.78 |
| ff | mos_ff, res_bcs, cap_bcs | 1019.5 | 0.5116 | 49.45 | 0.3027 | 0.7514 | 0.4995 | 6.95 |
| sf | mos_sf, res_typ, cap_typ | 832.5 | 0.5625 | 43.22 | 0.3758 | 0.7879 | 0.5628 | 6.37 |
| fs | mos_fs, res_typ, cap_typ | 959.8 | 0.5297 | 43.46 | 0.3225 | 0.7613 | 0.5128 | 6.23 |

The sf and fs corners take the typical resistors and capacitors, since the specification's table pairs passive corners with tt, ss and ff only. `tests/test_direct_sweep.py` computes the same line in ngspice's control language at every corner and holds it to this fit.

## Networks and input levels

Z_opt comes from the stress bound of the plan's section Why the output swing is bounded. At ff, I_D(V_high) is 22.51 mA, so VDD + I_D Z_opt reaches 1.45 V at Z_opt = 11.10 ohm, rounded down to 0.01 ohm.

| Element | Value |
|---|---|
| Z_opt | 11.10 ohm |
| RF_IN at tt with VGB at V_high | 6.28 -80.90j ohm |
| series match `lmatch` | 5.365 nH |
| choke `lchoke` and blocking capacitor `cblock` | 100 nH and 1 nF |
| output L-section, `loutput` and `coutput` | 1.377 nH and 2.483 pF |
| load | 50 ohm |
| top input level | -2.5 dBm available, 0.4743 V open-circuit amplitude |

The output L-section also cancels the choke's admittance and the blocking capacitor's reactance, so the drain sees Z_opt alone at 2.4 GHz. The top level is the highest power over tt, ss and ff at which equation (2) meets V_high, rounded up to 0.1 dB, so the range of nine levels 2.5 dB apart holds the upper clamp at every corner.

| Corner | I_D(V_high) (mA) | Equation (2) meets V_low (dBm) | Equation (2) meets V_high (dBm) |
|---|---|---|---|
| tt | 18.66 | -10.59 | -3.54 |
| ss | 15.74 | -11.48 | -4.50 |
| ff | 22.51 | -9.75 | -2.59 |

## Driver stress (review finding R4)

The hand figure VDD + I_D(V_high) Z_opt stands beside the largest drain-source peak of the headroom staircases at the top level, over the codes that they ran.

| Corner | I_D(V_high) (mA) | VDD + I_D Z_opt (V) | Limit (V) | Peak V_DS, staircase (V) |
|---|---|---|---|---|
| tt | 18.66 | 1.407 | 1.5 | 1.362 |
| ss | 15.74 | 1.375 | 1.5 | 1.378 |
| ff | 22.51 | 1.450 | 1.5 | 1.376 |

## Headroom

The headroom runs drive the port through the nine levels, from the lowest up to the top, and then 6 dB above the top. The lowest level holds for 0.3 us from the no-input operating point and each other level for 0.15 us, and each figure is read over the last 20 carrier cycles of its hold. They run at codes 0 and 7 and at the nominal code, the least code whose VGB at no input reaches V_low (tt 3, ss 4, ff 2). Each line gives the worst of those codes. The last line comes from the operating points of the clamp below.

| Line | Condition | tt | ss | ff |
|---|---|---|---|---|
| node A at no input less the gate of M2 for V_low | within 30 mV | -10.5 mV, code 3, holds | -13.8 mV, code 4, holds | -7.6 mV, code 2, holds |
| M1 margin above V_DSsat at the crest, top level | at least 100 mV | -8.8 mV, code 7, misses | -16.5 mV, code 7, misses | 2.8 mV, code 7, misses |
| M2 current at the top level | below 1 uA | 0.19 uA, code 0, holds | 0.03 uA, code 0, holds | 0.64 uA, code 0, holds |
| least rise of VGB from a level to the next, through 6 dB above the top | above 0 | 0.8 mV, code 7, holds | 0.3 mV, code 7, holds | 2.9 mV, code 7, holds |
| MD peak V_DS, V_DG or V_GS at the top level | at most 1.5 V | 1.362 V, code 0, holds | 1.378 V, code 0, holds | 1.376 V, code 2, holds |
| upper clamp, VGB with M2 off less V_high | shown for review finding R8 | -2.2 mV | -13.4 mV | +7.1 mV |

## Upper clamp (review finding R8)

With M2 off, CONTROL sits at (VDD + V_T)/2 and the buffer copies it to VGB. The runs hold node B at 0 V and read node T, CONTROL and VGB.

| Corner | Stage V_i (V) | Node T (V) | CONTROL (V) | VGB (V) | V_high (V) | VGB - V_high (mV) |
|---|---|---|---|---|---|---|
| tt | 0.3477 | 0.3476 | 0.7738 | 0.7716 | 0.7738 | -2.2 |
| ss | 0.3994 | 0.3833 | 0.7916 | 0.7863 | 0.7997 | -13.4 |
| ff | 0.3027 | 0.3147 | 0.7573 | 0.7585 | 0.7514 | +7.1 |

MT is sized so that node T equals the stage's V_i at tt. The runs below hold node B at 0 V at tt with MT at each width and its schematic length. Node T reaches the stage's V_i of 0.3477 V at W 3.24 um, interpolated in the log of the width.

| W of MT (um) | Node T (V) | VGB (V) |
|---|---|---|
| 1 | 0.4491 | 0.8190 |
| 1.5 | 0.4117 | 0.8016 |
| 2 | 0.3868 | 0.7900 |
| 2.5 | 0.3683 | 0.7813 |
| 3 | 0.3536 | 0.7745 |
| 4 | 0.3311 | 0.7640 |
| 5 | 0.3142 | 0.7560 |
| 6 | 0.3006 | 0.7497 |
| 7 | 0.2893 | 0.7444 |
| 8 | 0.2797 | 0.7399 |
| 9 | 0.2713 | 0.7359 |
| 10 | 0.2638 | 0.7324 |

## DC gain and mismatch at no input

The DC gains come from the no-input operating point at code 4, with the node forced 1 mV above and below its operating value through a source that is otherwise open. As a second figure, the secant of VGB against the gate of M1 between codes 3 and 5 is 5.87 at tt, and the step fails if the two differ by more than 10%. The sigma of VGB combines the kit's mismatch parameters (delvto and factuo over the square root of the gate area) with these gains. The budget of the plan's section Trim and mismatch is 14 mV at code 4.

| Corner | Gain from the gate of M1 | Gain from node B | Gain from node T | Sigma of VGB (mV) |
|---|---|---|---|---|
| tt | 5.87 | -0.830 | 0.464 | 6.80 |
| ss | 5.79 | -0.823 | 0.464 | 6.72 |
| ff | 5.82 | -0.821 | 0.463 | 6.74 |

The shares at tt are below. A pair counts both of its devices. The buffer's mirror is referred to its input pair by the ratio of their transconductances.

| Device | Gate area (um2) | Sigma of one device (mV) | Gain to VGB | Share of VGB (mV) |
|---|---|---|---|---|
| M1 and M1R, threshold | 32 | 0.689 | 5.868 | 5.72 |
| M1 and M1R, current factor | 32 | 0.054 | 5.868 | 0.45 |
| M2 | 1 | 3.900 | -0.830 | 3.24 |
| MT | 3.24 | 2.167 | 0.464 | 1.01 |
| MBUF1 and MBUF2 | 20 | 0.872 | 1.000 | 1.23 |
| MBUF3 and MBUF4 | 16 | 0.550 | 0.640 | 0.50 |

As a second simulation, 40 mismatch samples at tt (seeds 1 to 40, with the kit's mismatch sections of the transistors, resistors and capacitors) give a sigma of VGB of 6.69 mV at code 4, against 6.80 mV by the formula. The step fails if the ratio leaves 0.67 to 1.5.

## Operating points at no input

| Code | VGB tt (V) | VGB ss (V) | VGB ff (V) | VDD current tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|---|---|---|
| 0 | 0.5138 | 0.5478 | 0.4851 | 94.3 | 80.5 | 110.7 |
| 1 | 0.5240 | 0.5575 | 0.4951 | 95.0 | 81.1 | 111.6 |
| 2 | 0.5347 | 0.5678 | 0.5059 | 95.8 | 81.8 | 112.5 |
| 3 | 0.5459 | 0.5784 | 0.5172 | 96.6 | 82.5 | 113.5 |
| 4 | 0.5582 | 0.5901 | 0.5298 | 97.6 | 83.3 | 114.5 |
| 5 | 0.5703 | 0.6017 | 0.5423 | 98.5 | 84.2 | 115.6 |
| 6 | 0.5833 | 0.6140 | 0.5556 | 99.6 | 85.1 | 116.8 |
| 7 | 0.5965 | 0.6265 | 0.5694 | 100.6 | 86.0 | 118.0 |
