# Characterisation

This page gives the driver's large-signal line, its bias limits and gain at every corner of the kit's cornerMOSlv library, the ideal networks of the benches, and the headroom of the block at tt, ss and ff. `inura characterise` writes it, together with `benches/network.inc`, `benches/code_sweep.control` and `benches/characterisation.toml`, so do not edit it by hand. Run the command again after you change a schematic.

The figures below come from `inura characterise` run on 2026-12-25 on the schematics in `cells/`, with the shared settings (reltol 1e-4, KLU and a step of one 32nd of the carrier period).

## The driver's line and limits

The fit follows the plan's section The target curve. It takes I_D against the gate voltage with the drain at VDD, starts from the gate voltage at 100 nA times W/L, and fits a least-squares line over V_i + 0.1 V to V_high until V_i moves by less than 0.1 mV. The bare device is MD alone at the schematic's geometry, and the stage is MD with RS, which defines the target. V_high is (VDD + V_i)/2 of the stage. G is the transducer gain from the 50 ohm port to the 50 ohm load at V_high, and V_low is the gate bias below V_high where that gain is 1 dB lower, both with the networks below and VGB forced.

| Corner | Models | Device G_m (mS) | Device V_i (V) | Stage G_m (mS) | Stage V_i (V) | V_high (V) | V_low (V) | G (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | mos_tt, res_typ, cap_typ | 899.4 | 0.5473 | 43.18 | 0.3477 | 0.7738 | 0.5369 | 6.37 |
| ss | mos_ss, res_wcs, cap_wcs | 769.7 | 0.5775 | 38.84 | 0.3994 | 0.7997 | 0.5787 | 5.92 |
| ff | mos_ff, res_bcs, cap_bcs | 1019.5 | 0.5116 | 49.45 | 0.3027 | 0.7514 | 0.4993 | 6.99 |
| sf | mos_sf, res_typ, cap_typ | 832.5 | 0.5625 | 43.22 | 0.3758 | 0.7879 | 0.5628 | 6.46 |
| fs | mos_fs, res_typ, cap_typ | 959.8 | 0.5297 | 43.46 | 0.3225 | 0.7613 | 0.5128 | 6.32 |

The sf and fs corners take the typical resistors and capacitors, since the specification's table pairs passive corners with tt, ss and ff only. `tests/test_direct_sweep.py` computes the same line in ngspice's control language at every corner and holds it to this fit.

## Networks and input levels

Z_opt comes from the stress bound of the plan's section Why the output swing is bounded. At ff, I_D(V_high) is 22.51 mA, so VDD + I_D Z_opt reaches 1.45 V at Z_opt = 11.10 ohm, rounded down to 0.01 ohm.

| Element | Value |
|---|---|
| Z_opt | 11.10 ohm |
| RF_IN at tt with VGB at V_high | 6.99 -82.70j ohm |
| series match `lmatch` | 5.484 nH |
| choke `lchoke` and blocking capacitor `cblock` | 100 nH and 1 nF |
| output L-section, `loutput` and `coutput` | 1.377 nH and 2.483 pF |
| load | 50 ohm |
| top input level | -2.6 dBm available, 0.4688 V open-circuit amplitude |

The output L-section also cancels the choke's admittance and the blocking capacitor's reactance, so the drain sees Z_opt alone at 2.4 GHz. The top level is the highest power over tt, ss and ff at which equation (2) meets V_high, rounded up to 0.1 dB, so the range of nine levels 2.5 dB apart holds the upper clamp at every corner.

| Corner | I_D(V_high) (mA) | Equation (2) meets V_low (dBm) | Equation (2) meets V_high (dBm) |
|---|---|---|---|
| tt | 18.66 | -10.67 | -3.62 |
| ss | 15.74 | -11.62 | -4.64 |
| ff | 22.51 | -9.79 | -2.62 |

## Driver stress (review finding R4)

The hand figure VDD + I_D(V_high) Z_opt stands beside the largest drain-source peak at the top level over the staircases of all eight codes.

| Corner | I_D(V_high) (mA) | VDD + I_D Z_opt (V) | Limit (V) | Peak V_DS, staircase (V) |
|---|---|---|---|---|
| tt | 18.66 | 1.407 | 1.5 | 1.362 |
| ss | 15.74 | 1.375 | 1.5 | 1.375 |
| ff | 22.51 | 1.450 | 1.5 | 1.376 |

## Headroom

The headroom lines come from the staircases of the code sweep below, which hold the nine levels and the corner's two meeting powers in rising order, and then 6 dB above the top. The lowest level holds for 0.3 us from the no-input operating point and each other hold for 0.15 us, and each figure is read over the last 20 carrier cycles of its hold. The staircases run at all eight codes, and each line gives the worst of them. The last line comes from the operating points of the clamp below.

| Line | Condition | tt | ss | ff |
|---|---|---|---|---|
| over the trim span, the amplitude at which VGB leaves the floor covers a_low | knee at code 7 <= a_low <= knee at code 0 | code 7 0.1773 V, code 0 0.2622 V, a_low 0.1851 V, holds | code 7 0.1477 V, code 0 0.2609 V, a_low 0.1660 V, holds | code 7 0.1953 V, code 0 0.2626 V, a_low 0.2049 V, holds |
| M1 margin above V_DSsat at the crest, top level | at least 100 mV | -182.1 mV, code 7, misses | -177.5 mV, code 7, misses | -189.4 mV, code 7, misses |
| M2 current at the top level | below 1 uA | 0.18 uA, code 0, holds | 0.05 uA, code 0, holds | 0.41 uA, code 0, holds |
| least rise of VGB from a level to the next, through 6 dB above the top | above 0 | 0.8 mV, code 0, holds | 1.3 mV, code 7, holds | 0.1 mV, code 7, holds |
| MD peak V_DS, V_DG or V_GS at the top level | at most 1.5 V | 1.362 V, code 0, holds | 1.375 V, code 0, holds | 1.376 V, code 7, holds |
| upper clamp, VGB with M2 off less V_high | shown for review finding R8 | -5.3 mV | -8.1 mV | -3.0 mV |

The first line places the knee of the floor clamp. At low input the clamp holds VGB at FLOOR by injecting current through XMCL6 into CONTROL_SOURCE, and VGB leaves the floor where that injection falls below 10 nA. The knee of a code is the port's open-circuit amplitude at that point, interpolated linearly between the two holds around the fall, over every hold up to the top level. a_low is the amplitude sqrt(400 P) at the power where equation (2) meets V_low. The line holds when a_low lies between the knees of codes 7 and 0, so that some code puts the knee at a_low. The plan's condition also asks for that with the 6 sigma mismatch of VGB, and this page does not check that part.

The M1 margin is the drain of one M1 unit less its degenerated source and its V_DSsat.

## Knee code, first code and local steps (staircase codes)

The floor clamp holds VGB near its floor at no input, so VGB alone tells the trim codes apart poorly. The knee of a code is set by the detector's current under carrier, which node A shows as the drop across R1. A lower node A, from a higher code, leaves the floor at a smaller amplitude. Node A at no input can't see the gate swing of the detector, which capacitance at DETECTOR_GATE changes, so the tracking bench reads node A under carrier at the die's own a_low.

The step runs the tracking bench's staircase at every code at tt, ss and ff, with the nine levels, the corner's two meeting powers and the level 6 dB above the top, and computes each code's tracking error with the post script's own rule. A code counts where every level settles and VGB never falls below V_low, so that the gain row holds. The best code is the one with the least error. Where both of its neighbours count, the best code taken as continuous is the vertex of the parabola through the three errors against the code, and elsewhere it is the best whole code.

The step also holds the corner's a_low for 0.15 us from the no-input point at every code, as the tracking bench does, and reads node A and the floor clamp's injection through XMCL6 over the last 20 cycles. A hold whose node A moves by more than 0.5 mV over its last 60 ns ends the step with an error. The knee code is the code, taken as continuous, at which the injection falls to 10 nA, interpolated linearly in the current between the two codes around it. That code places the knee at a_low. Node A at no input and under carrier are interpolated there.

Two least-squares lines through the three corners follow, each as offset + slope x a_low. The knee line gives node A at no input at the knee code, and the carrier line node A under carrier. `benches/network.inc` carries both.

| Parameter | Value |
|---|---|
| `knee_line_offset` | 792.45 mV |
| `knee_line_slope` | 1154.11 mV/V |
| `carrier_line_offset` | 799.51 mV |
| `carrier_line_slope` | -352.50 mV/V |

The knee code is not the best code, since the error where the target meets V_high moves with the code too (review finding M1). The step therefore finds at each corner the knee code that the tracking bench's own rule gives from these probes, and the offset from it to the best code, so that the knee code plus the offset lands on the best code. The check fails where it lands more than 0.15 of a code away. `benches/code_sweep.control` carries each corner's offset with the stage's V_i. The tracking bench weighs the corners' offsets linearly in its own fitted V_i between the two corners around it, or takes the end corner beyond them, and runs first the nearest code to its knee code plus that offset.

| Corner | a_low (V) | Knee code | Node A at no input there (V) | Node A under carrier there (V) | The deck's knee code | Offset | First code | Best code | Best whole code, its error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1851 | 3.373 | 1.0048 | 0.7329 | 3.316 | -2.316 | 1.000 | 1.000 | 1, 23.6 mV |
| ss | 0.1660 | 4.807 | 0.9846 | 0.7417 | 4.839 | -0.839 | 4.000 | 4.000 | 4, 29.2 mV |
| ff | 0.2049 | 1.983 | 1.0295 | 0.7280 | 2.007 | -2.007 | 0.000 | 0.000 | 0, 24.6 mV |

The code sweep and the probe holds behind the lines are below.

| Code | Node A (V) tt | under carrier (V) tt | injection (nA) tt | error (mV) tt | Node A (V) ss | under carrier (V) ss | injection (nA) ss | error (mV) ss | Node A (V) ff | under carrier (V) ff | injection (nA) ff | error (mV) ff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.0847 | 0.8239 | 747.40 | 29.6, below V_low | 1.0898 | 0.8597 | 891.21 | 42.6, below V_low | 1.0804 | 0.7873 | 535.13 | 24.6 |
| 1 | 1.0601 | 0.7943 | 467.35 | 23.6 | 1.0667 | 0.8317 | 643.64 | 33.9, below V_low | 1.0543 | 0.7560 | 237.55 | 30.8 |
| 2 | 1.0364 | 0.7672 | 219.61 | 27.2 | 1.0445 | 0.8060 | 423.50 | 27.2, below V_low | 1.0291 | 0.7275 | 5.95 | 43.6 |
| 3 | 1.0133 | 0.7418 | 15.95 | 35.8 | 1.0227 | 0.7821 | 225.86 | 24.2, below V_low | 1.0045 | 0.7009 | 0.12 | 55.5 |
| 4 | 0.9907 | 0.7179 | 0.01 | 47.4 | 1.0015 | 0.7594 | 51.89 | 29.2 | 0.9805 | 0.6758 | 0.08 | 66.7 |
| 5 | 0.9684 | 0.6948 | 0.01 | 58.4 | 0.9806 | 0.7375 | 0.00 | 38.7 | 0.9569 | 0.6517 | 0.05 | 78.2 |
| 6 | 0.9465 | 0.6726 | 0.01 | 68.8 | 0.9600 | 0.7164 | 0.00 | 49.3 | 0.9336 | 0.6285 | 0.03 | 89.0 |
| 7 | 0.9249 | 0.6511 | 0.00 | 78.8 | 0.9396 | 0.6959 | 0.00 | 59.4 | 0.9106 | 0.6058 | 0.02 | 99.4 |

`benches/code_sweep.control` also carries VGB of every code at every held power inside the range, at each corner. After its first staircase the tracking bench takes the step of VGB between neighbouring codes at each of its own held powers, interpolated linearly in dB between the sweep's powers and weighed over the corners as the offset is. With the staircase's own VGB it predicts the curve of each code next to the first, and the tracking error and lowest level of that curve by the post script's rule. Where the first code's lowest level lies below V_low, it runs a second staircase for the gain row (review finding M3), at the first code above whose lowest level the local steps predict at or above V_low, or at code 7 where none does. Else it runs a second staircase at a code predicted better by more than 1 mV whose predicted lowest level holds V_low, the larger gain of two. The steps are not constant in code (review finding M2). Those at the two meeting powers follow, in mV.

| Codes | tt, V_low meeting | tt, V_high meeting | ss, V_low meeting | ss, V_high meeting | ff, V_low meeting | ff, V_high meeting |
|---|---|---|---|---|---|---|
| 0 to 1 | 5.18 | 5.94 | 4.81 | 8.71 | 5.68 | 3.03 |
| 1 to 2 | 5.15 | 3.75 | 4.70 | 6.74 | 6.95 | 2.16 |
| 2 to 3 | 5.87 | 2.53 | 4.69 | 5.14 | 13.26 | 1.65 |
| 3 to 4 | 11.71 | 1.85 | 4.98 | 3.53 | 12.73 | 1.29 |
| 4 to 5 | 11.65 | 1.42 | 9.16 | 2.45 | 12.05 | 1.07 |
| 5 to 6 | 11.15 | 1.08 | 10.67 | 1.70 | 11.49 | 0.89 |
| 6 to 7 | 10.61 | 0.90 | 10.22 | 1.24 | 11.04 | 0.76 |

## Bias current

The block's VDD current must stay within its design target at the ff corner and code 7. The figure is the mean over the last 20 carrier cycles of the top level in the code sweep's staircase at code 7. A miss ends the run with an error.

| Corner | Code | VDD current, top level (uA) | Target (uA) | Verdict |
|---|---|---|---|---|
| ff | 7 | 130.0 | at most 150 | holds |

## Upper clamp (review finding R8)

With M2 off, CONTROL sits at (VDD + V_T)/2 and the buffer copies it to VGB. The runs hold node B at 0 V and read node T, CONTROL and VGB.

| Corner | Stage V_i (V) | Node T (V) | CONTROL (V) | VGB (V) | V_high (V) | VGB - V_high (mV) |
|---|---|---|---|---|---|---|
| tt | 0.3477 | 0.3493 | 0.7695 | 0.7685 | 0.7738 | -5.3 |
| ss | 0.3994 | 0.4022 | 0.7963 | 0.7916 | 0.7997 | -8.1 |
| ff | 0.3027 | 0.3029 | 0.7460 | 0.7484 | 0.7514 | -3.0 |

## Threshold replica

Node T is the gate of XMREPLICA, a diode at the driver's length fed from VDD through XRFEEDHIGH and XRFEED. It stands in for the stage's V_i in the upper clamp. The runs hold node B at 0 V, the upper-clamp state, at every corner. The plan's sizing constraint asks node T to follow V_i within 3 mV at tt, ss and ff. It does at all three.

| Corner | Stage V_i (V) | Node T (V) | T - V_i (mV) |
|---|---|---|---|
| tt | 0.3477 | 0.3493 | +1.7 |
| ss | 0.3994 | 0.4022 | +2.8 |
| ff | 0.3027 | 0.3029 | +0.1 |
| sf | 0.3758 | 0.3775 | +1.6 |
| fs | 0.3225 | 0.3241 | +1.6 |

## DC gain and mismatch at no input

The DC gains come from the no-input operating point at code 4, with the node forced 1 mV above and below its operating value through a source that is otherwise open. The gain from the gate of M1 has a second figure, the secant of VGB against the gate of M1 between codes 3 and 5. The step compares the two with FLOOR held at its voltage at code 4 and fails if they differ by more than 10%.

FLOOR is held because the trim reaches it by a second path. The floor copy XMCOPY takes its gate from REFERENCE, so the code raises FLOOR with the reference current, and forcing the gate of M1 also moves REFERENCE through RDB and so FLOOR. With FLOOR free both figures hold part of that path, in different shares, and they are shown beside the held ones. The sigma of VGB combines the kit's mismatch parameters (delvto and factuo over the square root of the gate area) with these gains. The budget of the plan's section Trim and mismatch is 14 mV at code 4.

| Corner | Gate of M1, forced, FLOOR held | Secant, FLOOR held | Gate of M1, forced | Secant | Gain from node B | Gain from node T | Sigma of VGB (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.1256 | 0.1255 | 0.258 | 0.311 | -0.061 | 0.647 | 2.10 |
| ss | 0.1841 | 0.1839 | 0.303 | 0.349 | -0.090 | 0.636 | 2.11 |
| ff | 0.0917 | 0.0918 | 0.234 | 0.292 | -0.044 | 0.648 | 2.09 |

The shares at tt are below. The detector pair's terms take the forced gain with FLOOR free. The formula counts the detector pair M1 and M1R, M2, the threshold replica XMREPLICA through the gain from node T, and the buffer's pair and mirror. It leaves out the floor clamp, XMCL1 to XMCL7, and every resistor. A pair counts both of its devices. The buffer's mirror is referred to its input pair by the ratio of their transconductances.

| Device | Gate area (um2) | Sigma of one device (mV) | Gain to VGB | Share of VGB (mV) |
|---|---|---|---|---|
| M1 and M1R, threshold | 16.22 | 0.968 | 0.258 | 0.35 |
| M1 and M1R, current factor | 16.22 | 0.048 | 0.258 | 0.02 |
| M2 | 0.971472 | 3.957 | -0.061 | 0.24 |
| MREPLICA | 2.6 | 2.419 | 0.647 | 1.57 |
| MBUF1 and MBUF2 | 20 | 0.872 | 1.000 | 1.23 |
| MBUF3 and MBUF4 | 16 | 0.550 | 0.655 | 0.51 |

As a second simulation, 40 mismatch samples at tt (seeds 1 to 40, with the kit's mismatch sections of the transistors, resistors and capacitors) give a sigma of VGB of 2.23 mV at code 4, against 2.10 mV by the formula. The step fails if the ratio leaves 0.67 to 1.5.

## Operating points at no input

| Code | VGB tt (V) | VGB ss (V) | VGB ff (V) | VDD current tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|---|---|---|
| 0 | 0.5349 | 0.5671 | 0.5067 | 83.0 | 67.9 | 102.9 |
| 1 | 0.5376 | 0.5698 | 0.5095 | 84.0 | 68.7 | 104.2 |
| 2 | 0.5405 | 0.5728 | 0.5125 | 85.0 | 69.5 | 105.4 |
| 3 | 0.5435 | 0.5760 | 0.5155 | 86.0 | 70.3 | 106.6 |
| 4 | 0.5467 | 0.5794 | 0.5187 | 86.9 | 71.0 | 107.7 |
| 5 | 0.5501 | 0.5830 | 0.5220 | 87.9 | 71.8 | 108.9 |
| 6 | 0.5536 | 0.5867 | 0.5254 | 88.8 | 72.6 | 110.1 |
| 7 | 0.5574 | 0.5907 | 0.5290 | 89.8 | 73.3 | 111.3 |
