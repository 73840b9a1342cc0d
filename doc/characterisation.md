# Characterisation

This page gives the driver's large-signal line, its bias limits and gain at every corner of the kit's cornerMOSlv library, the ideal networks of the benches, and the headroom of the block at tt, ss and ff. `inura characterise` writes it, together with `benches/network.inc` and `benches/characterisation.toml`, so do not edit it by hand. Run the command again after you change a schematic.

The figures below come from `inura characterise` run on 2026-12-23 on the schematics in `cells/`, with the shared settings (reltol 1e-4, KLU and a step of one 32nd of the carrier period).

## The driver's line and limits

The fit follows the plan's section The target curve. It takes I_D against the gate voltage with the drain at VDD, starts from the gate voltage at 100 nA times W/L, and fits a least-squares line over V_i + 0.1 V to V_high until V_i moves by less than 0.1 mV. The bare device is MD alone at the schematic's geometry, and the stage is MD with RS, which defines the target. V_high is (VDD + V_i)/2 of the stage. G is the transducer gain from the 50 ohm port to the 50 ohm load at V_high, and V_low is the gate bias below V_high where that gain is 1 dB lower, both with the networks below and VGB forced.

| Corner | Models | Device G_m (mS) | Device V_i (V) | Stage G_m (mS) | Stage V_i (V) | V_high (V) | V_low (V) | G (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | mos_tt, res_typ, cap_typ | 899.4 | 0.5473 | 43.18 | 0.3477 | 0.7738 | 0.5369 | 6.43 |
| ss | mos_ss, res_wcs, cap_wcs | 769.7 | 0.5775 | 38.84 | 0.3994 | 0.7997 | 0.5787 | 6.00 |
| ff | mos_ff, res_bcs, cap_bcs | 1019.5 | 0.5116 | 49.45 | 0.3027 | 0.7514 | 0.4992 | 7.04 |
| sf | mos_sf, res_typ, cap_typ | 832.5 | 0.5625 | 43.22 | 0.3758 | 0.7879 | 0.5627 | 6.53 |
| fs | mos_fs, res_typ, cap_typ | 959.8 | 0.5297 | 43.46 | 0.3225 | 0.7613 | 0.5127 | 6.38 |

The sf and fs corners take the typical resistors and capacitors, since the specification's table pairs passive corners with tt, ss and ff only. `tests/test_direct_sweep.py` computes the same line in ngspice's control language at every corner and holds it to this fit.

## Networks and input levels

Z_opt comes from the stress bound of the plan's section Why the output swing is bounded. At ff, I_D(V_high) is 22.51 mA, so VDD + I_D Z_opt reaches 1.45 V at Z_opt = 11.10 ohm, rounded down to 0.01 ohm.

| Element | Value |
|---|---|
| Z_opt | 11.10 ohm |
| RF_IN at tt with VGB at V_high | 7.18 -83.57j ohm |
| series match `lmatch` | 5.542 nH |
| choke `lchoke` and blocking capacitor `cblock` | 100 nH and 1 nF |
| output L-section, `loutput` and `coutput` | 1.377 nH and 2.483 pF |
| load | 50 ohm |
| top input level | -2.6 dBm available, 0.4688 V open-circuit amplitude |

The output L-section also cancels the choke's admittance and the blocking capacitor's reactance, so the drain sees Z_opt alone at 2.4 GHz. The top level is the highest power over tt, ss and ff at which equation (2) meets V_high, rounded up to 0.1 dB, so the range of nine levels 2.5 dB apart holds the upper clamp at every corner.

| Corner | I_D(V_high) (mA) | Equation (2) meets V_low (dBm) | Equation (2) meets V_high (dBm) |
|---|---|---|---|
| tt | 18.66 | -10.74 | -3.69 |
| ss | 15.74 | -11.70 | -4.72 |
| ff | 22.51 | -9.84 | -2.67 |

## Driver stress (review finding R4)

The hand figure VDD + I_D(V_high) Z_opt stands beside the largest drain-source peak of the headroom staircases at the top level, over the codes that they ran.

| Corner | I_D(V_high) (mA) | VDD + I_D Z_opt (V) | Limit (V) | Peak V_DS, staircase (V) |
|---|---|---|---|---|
| tt | 18.66 | 1.407 | 1.5 | 1.365 |
| ss | 15.74 | 1.375 | 1.5 | 1.383 |
| ff | 22.51 | 1.450 | 1.5 | 1.376 |

## Headroom

The headroom runs drive the port through the nine levels, from the lowest up to the top, and then 6 dB above the top. The lowest level holds for 0.3 us from the no-input operating point and each other level for 0.15 us, and each figure is read over the last 20 carrier cycles of its hold. They run at codes 0 and 7 and at the nominal code, the least code whose VGB at no input reaches V_low (tt 0, ss 7, ff 0). Each line gives the worst of those codes. The last line comes from the operating points of the clamp below.

| Line | Condition | tt | ss | ff |
|---|---|---|---|---|
| over the trim span, the amplitude at which VGB leaves the floor covers a_low | knee at code 7 <= a_low <= knee at code 0 | code 7 0.1926 V, code 0 0.2628 V, a_low 0.1837 V, misses | code 7 0.1806 V, code 0 0.2625 V, a_low 0.1645 V, misses | code 7 0.1950 V, code 0 0.2629 V, a_low 0.2036 V, holds |
| M1 margin above V_DSsat at the crest, top level | at least 100 mV | -173.2 mV, code 7, misses | -168.4 mV, code 7, misses | -178.7 mV, code 7, misses |
| M2 current at the top level | below 1 uA | 0.49 uA, code 0, holds | 0.23 uA, code 0, holds | 0.85 uA, code 0, holds |
| least rise of VGB from a level to the next, through 6 dB above the top | above 0 | 1.2 mV, code 0, holds | 1.8 mV, code 0, holds | 0.8 mV, code 0, holds |
| MD peak V_DS, V_DG or V_GS at the top level | at most 1.5 V | 1.365 V, code 0, holds | 1.383 V, code 0, holds | 1.376 V, code 7, holds |
| upper clamp, VGB with M2 off less V_high | shown for review finding R8 | -0.1 mV | -3.2 mV | +2.5 mV |

The first line places the knee of the floor clamp. At low input the clamp holds VGB at FLOOR by injecting current through XMCL6 into CONTROL_SOURCE, and VGB leaves the floor where that injection falls below 10 nA. The knee of a code is the port's open-circuit amplitude at that point, interpolated linearly between the two holds around the fall. a_low is the amplitude sqrt(400 P) at the power where equation (2) meets V_low. The line holds when a_low lies between the knees of codes 7 and 0, so that some code puts the knee at a_low. The plan's condition also asks for that with the 6 sigma mismatch of VGB, and this page does not check that part.

The M1 margin is the drain of one M1 unit less its degenerated source and its V_DSsat.

## Upper clamp (review finding R8)

With M2 off, CONTROL sits at (VDD + V_T)/2 and the buffer copies it to VGB. The runs hold node B at 0 V and read node T, CONTROL and VGB.

| Corner | Stage V_i (V) | Node T (V) | CONTROL (V) | VGB (V) | V_high (V) | VGB - V_high (mV) |
|---|---|---|---|---|---|---|
| tt | 0.3477 | 0.3503 | 0.7751 | 0.7738 | 0.7738 | -0.1 |
| ss | 0.3994 | 0.4031 | 0.8015 | 0.7965 | 0.7997 | -3.2 |
| ff | 0.3027 | 0.3038 | 0.7519 | 0.7539 | 0.7514 | +2.5 |

## Threshold replica

Node T is the gate of XMREPLICA, a diode at the driver's length fed from VDD through XRFEEDHIGH and XRFEED. It stands in for the stage's V_i in the upper clamp. The runs hold node B at 0 V, the upper-clamp state, at every corner. The plan's sizing constraint asks node T to follow V_i within 3 mV at tt, ss and ff. It misses at ss.

| Corner | Stage V_i (V) | Node T (V) | T - V_i (mV) |
|---|---|---|---|
| tt | 0.3477 | 0.3503 | +2.6 |
| ss | 0.3994 | 0.4031 | +3.7 |
| ff | 0.3027 | 0.3038 | +1.1 |
| sf | 0.3758 | 0.3784 | +2.5 |
| fs | 0.3225 | 0.3251 | +2.5 |

## DC gain and mismatch at no input

The DC gains come from the no-input operating point at code 4, with the node forced 1 mV above and below its operating value through a source that is otherwise open. As a second figure, the secant of VGB against the gate of M1 between codes 3 and 5 is 0.12 at tt, and the step fails if the two differ by more than 10%. The sigma of VGB combines the kit's mismatch parameters (delvto and factuo over the square root of the gate area) with these gains. The budget of the plan's section Trim and mismatch is 14 mV at code 4.

| Corner | Gain from the gate of M1 | Gain from node B | Gain from node T | Sigma of VGB (mV) |
|---|---|---|---|---|
| tt | 0.11 | -0.071 | 0.566 | 1.94 |
| ss | 0.16 | -0.102 | 0.549 | 1.94 |
| ff | 0.08 | -0.052 | 0.568 | 1.93 |

The gain check fails, so this run ended with an error: ss: the DC gain from the gate of M1 is 0.157 forced and 0.175 over the trim codes, 11.2% apart.

The shares at tt are below. The formula counts the detector pair M1 and M1R, M2, the threshold replica XMREPLICA through the gain from node T, and the buffer's pair and mirror. It leaves out the floor clamp, XMCL1 to XMCL7, and every resistor. A pair counts both of its devices. The buffer's mirror is referred to its input pair by the ratio of their transconductances.

| Device | Gate area (um2) | Sigma of one device (mV) | Gain to VGB | Share of VGB (mV) |
|---|---|---|---|---|
| M1 and M1R, threshold | 16 | 0.975 | 0.113 | 0.16 |
| M1 and M1R, current factor | 16 | 0.047 | 0.113 | 0.01 |
| M2 | 1 | 3.900 | -0.071 | 0.28 |
| MREPLICA | 2.6 | 2.419 | 0.566 | 1.37 |
| MBUF1 and MBUF2 | 20 | 0.872 | 1.000 | 1.23 |
| MBUF3 and MBUF4 | 16 | 0.550 | 0.655 | 0.51 |

As a second simulation, 40 mismatch samples at tt (seeds 1 to 40, with the kit's mismatch sections of the transistors, resistors and capacitors) give a sigma of VGB of 2.13 mV at code 4, against 1.94 mV by the formula. The step fails if the ratio leaves 0.67 to 1.5.

## Operating points at no input

| Code | VGB tt (V) | VGB ss (V) | VGB ff (V) | VDD current tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|---|---|---|
| 0 | 0.5389 | 0.5680 | 0.5133 | 73.6 | 61.1 | 91.0 |
| 1 | 0.5394 | 0.5687 | 0.5137 | 74.0 | 61.5 | 91.5 |
| 2 | 0.5401 | 0.5697 | 0.5142 | 74.4 | 61.9 | 92.0 |
| 3 | 0.5409 | 0.5708 | 0.5148 | 75.1 | 62.5 | 92.8 |
| 4 | 0.5416 | 0.5709 | 0.5155 | 75.6 | 62.5 | 93.6 |
| 5 | 0.5436 | 0.5743 | 0.5169 | 76.9 | 63.9 | 94.9 |
| 6 | 0.5464 | 0.5786 | 0.5189 | 78.6 | 65.5 | 96.8 |
| 7 | 0.5517 | 0.5860 | 0.5229 | 81.3 | 67.9 | 99.9 |
