# Starting sizes

This page gives the sizes that the block's schematic starts from, the short hand calculation behind them, the VGB buffer that lets each input level settle within 0.15 us, and the checks at tt, ss and ff. The sizing step replaces these sizes later. Every size here is the one in the schematics in `xschem/`, which are the only source of sizes.

## Sizes

| Element | Device | Size | Value |
|---|---|---|---|
| MD | sg13_lv_nmos | W 1279.8 um, L 0.13 um, 18 fingers of 71.1 um | |
| RS | rsil | w 10 um, l 20 um | 14.9 ohm |
| CC | cap_cmim | 36.5 x 36.5 um | 2.0 pF |
| RG1, RG2 | rppd | w 0.5 um, l 1.67 um | 1.00 kohm |
| CG, CD | cap_cmim | 31.6 x 31.6 um | 1.5 pF |
| CDET | cap_cmim | 10 x 10 um | 0.15 pF |
| CAT | cap_cmim | 13.9 x 13.9 um | 0.29 pF |
| M1 | sg13_lv_nmos | 2 units of W 8 um, L 2 um (16 um2 each) | |
| M1R | sg13_lv_nmos | 2 units of W 8 um, L 2 um | |
| RDB | rppd | w 0.5 um, l 18 um | 9.39 kohm |
| RB0 | rppd | w 0.5 um, l 170 um | 87.5 kohm |
| RB1, RB2, RB3 | rppd | w 0.5 um, l 7.7, 15.4 and 31.1 um | 4.1, 8.1 and 16.1 kohm |
| MS0, MS1, MS2 | sg13_lv_nmos | W 4 um, L 0.13 um | |
| R1 | rppd | w 0.5 um, l 87 um | 44.8 kohm |
| CA | cap_cmim | 8.16 x 8.16 um | 0.10 pF |
| RF1 | rppd | w 0.5 um, l 96 um | 49.5 kohm |
| CF1 | cap_cmim | 4.47 x 4.47 um | 0.03 pF |
| M2 | sg13_lv_nmos | W 0.5 um, L 2 um | |
| RM2 | rppd | w 0.5 um, l 10 um | 5.3 kohm |
| R2, R3 | rppd | w 0.5 um, l 115 um | 59.2 kohm |
| MT | sg13_lv_nmos | W 3.24 um, L 1 um | |
| MBUF1, MBUF2 | sg13_lv_nmos | W 40 um, L 0.5 um, 4 fingers | |
| MBUF3, MBUF4 | sg13_lv_pmos | W 32 um, L 0.5 um, 4 fingers | |
| MBUF5 | sg13_lv_nmos | W 48 um, L 1 um, 12 fingers | |
| MBUF6 | sg13_lv_nmos | W 4 um, L 1 um | |
| RBUF | rppd | w 0.5 um, l 338 um | 173.8 kohm |

The resistor values follow the kit's formula in its xschem symbols, 140 ohm of heads plus 260 ohm per square for rppd, and 7 ohm per square plus 0.45 ohm per head for rsil. A cap_cmim gives 1.5 fF/um2.

The trim resistors sit in series between RB0 and the reference, and each switch shorts one of them. A higher code shorts more resistance, so it raises the reference current, as the plan asks. The weighted resistors are in series rather than in parallel because parallel branches would need several megohms of rppd for a step of a few percent.

M2 and the divider R2, R3 and MT now work on an internal node, CONTROL. A unity-gain buffer of MBUF1 to MBUF6 and RBUF copies CONTROL to VGB, and VGB feeds the gate of MD through RG1, CG and RG2. The section on the VGB buffer below gives the reasons.

## Hand calculation

The figures below come from runs on the schematic, `inura run doc/starting_vlow.sp --corner tt ss ff`, `inura run doc/starting_sizes.sp`, `inura run doc/buffer_loop.sp --corner tt ss ff`, `inura run doc/hold_check.sp --corner tt ss ff` and `inura run doc/gate_pole.sp`, made on 2026-12-23 with the shared settings of the timing page (reltol 1e-4, KLU, a step of one 32nd of the carrier period). The runs other than the hold check and the 1 us check had MT at its starting width of 2 um. The characterisation step then widened MT to 3.24 um (review finding R8, see the characterisation page). `inura run doc/hold_check.sp --corner tt ss ff` and `inura run doc/starting_sizes.sp` were run again on 2026-12-23 on the present schematic, with the trim units, the floor copy and the lower clamp, so their two sections describe it. The first forces VGB and gives the driver's current and gain against bias. The second leaves VGB free at tt, steps RF_IN through the range with 1 us levels and prints the operating points. The third gives the small-signal response of the VGB buffer, and the fourth holds the plan's staircase at three corners. The last gives the gate capacitance and gate resistance of MD.

1. **Driver.** MD at W 1279.8 um with RS of 15 ohm is the plan's driver. The forced-bias run gives I_D of 10.76 mA at 0.6 V and 19.90 mA at 0.8 V at tt. A line through those two points gives G_m = 45.7 mS and V_i = 0.6 V - 10.76 mA / 45.7 mS = 0.365 V, so V_high = (1.2 V + 0.365 V)/2 = 0.782 V and I_D(V_high) is about 19.1 mA. The driver of 128 fingers gave 17.84 mA at 0.8 V. Wider fingers carry more current at the same bias, because the kit's model has a narrow-width effect.
2. **Load.** The stress bound asks VDD + I_D Z_opt at most 1.45 V at ff. At ff the same two points give 25.17 mA at 0.8 V, and V_high there is 0.763 V. I_D(V_high) is then about 23.2 mA, which gives Z_opt = 0.25 V / 23.2 mA = 10.8 ohm. The benches here keep 11 ohm until the characterisation step picks Z_opt, and the hold check reads a drain peak of 1.345 V at the top level at ff.
3. **Top level.** The drain must swing its full I_D at the top level, so the gate needs about 19.1 mA / 45.7 mS = 0.42 V of swing. The top level is 0.6 V of amplitude at RF_IN. The tt check below reads a gate peak of 1.166 V there, 0.39 V above the gate's DC level, so CC of 2 pF passes about two thirds of the RF_IN swing and the gate presents about 1.1 pF over a whole cycle. The swing is a little short of the hand figure.
4. **V_low.** The gain into 11 ohm is 6.30 dB at 0.79 V and falls to 5.28 dB at 0.540 V, so V_low is about 0.540 V at tt. It is 0.580 V at ss and 0.503 V at ff. The series match is 5.40 nH, which resonates the 0.815 pF that RF_IN presents with VGB forced at 0.79 V.
5. **Upper clamp.** With M2 off, CONTROL = (VDD + V_T)/2 with R2 = R3 = 59 kohm, and the buffer copies CONTROL to VGB. MT carries (1.2 V - 0.39 V)/118 kohm, about 6.9 uA, and must then sit at V_i, about 0.365 V. MT at W 2 um, L 1 um was the starting guess, and put node T at 0.387 V. The characterisation step sized it at W 3.24 um, so that node T equals the stage's fitted V_i at tt (review finding R8).
6. **Gate control.** Holding CONTROL at V_low takes I_M2 = 2 (V_high - V_low)/R2, about 8 uA. M2 is narrow and long (W 0.5 um, L 2 um) so that it turns off at a node-B voltage that still leaves M1 in saturation, and RM2 of 5.3 kohm softens the turn-off so that the DC gain stays low.
7. **Detector.** M1 runs at about 11 uA, (1.2 V - 0.69 V)/44.8 kohm, with an overdrive near 0.13 V in moderate inversion. Its mean current rises by K a^2/2 with K near 11 uA/(0.13 V)^2 = 0.65 mA/V^2. Node A must fall about 0.35 V from no input to the top, which takes 7.8 uA and so an amplitude a of about 0.15 V at the gate of M1.
8. **Attenuator.** CDET/(CDET + CAT + C_gate) = 0.15/(0.15 + 0.29 + about 0.2) = 0.23, which gives 0.14 V at the gate of M1 for 0.6 V at RF_IN. The tt check reads a crest 0.143 V above the gate's DC level.
9. **Trim.** The reference carries about 11 uA through about 100 kohm. One LSB of 4.1 kohm changes that current by about 4%, which moves the gate of M1 by about 2 mV and VGB by the DC gain times that.
10. **Filter.** The carrier needs little filtering at 2.4 GHz, so the detector's poles are short. RDB (CAT + CDET + C_gate) is 9.39 kohm x 0.64 pF = 6.0 ns, R1 (CA + CF1) is 44.8 kohm x 0.13 pF = 5.8 ns, and RF1 CF1 is 1.5 ns. CA can't be smaller, because M1's carrier current swings node A by about 70 mV at the top level with CA of 0.1 pF and by about 115 mV with 0.05 pF, which eats M1's saturation margin at the crest.
11. **Residue.** The gate of MD swings about 0.39 V at the top level. Each section of the gate feed divides the carrier by 2 pi f RG1 CD = 2 pi f RG2 CG = 22.6 at 2.4 GHz, so about 0.39 V / 510 = 0.77 mV is left at VGB. One section of RG and CD would need RG CD of 13 ns for 2 mV, which would load the buffer far more.
12. **Current.** R1, the reference and the divider carry about 11, 11 and 7 uA. The buffer's tail takes 12 times the 5 uA that RBUF sets in MBUF6, so about 65 uA, and the whole block draws 95 to 101 uA at no input at tt over the eight codes.
13. **Mismatch.** Each of M1 and M1R has 32 um2 of gate, so the kit's 3.9 mV um gives 0.69 mV for each device and 0.98 mV for the pair. With the DC gain of 5.96 below, the sigma of VGB at no input is about 5.8 mV, within the budget of 14 mV. The buffer's input pair has 20 um2 a device, which adds 1.2 mV at VGB by the same rule. The share of the PMOS mirror is left to the 40-sample run.

## The VGB buffer

At the first sizes VGB was the node of R2, R3 and M2. It charged CD and, through RG, CC and the gate of MD, about 7.6 pF behind the 30 kohm of R2 || R3. That pole near 240 ns left 0.3 us holds up to 25 mV short of their final values (review finding C1). The plan's tracking bench holds each level for 0.15 us, so the whole VGB system must come within 0.5 mV of each level 90 ns after the step, which asks for a time constant near 17 ns. The filter poles of the detector had to come down as well, since RDB with the attenuator was 53 ns and R1 with CA 22 ns.

The options and why the schematic takes the last one:

| Option | Outcome |
|---|---|
| Lower R2 and R3 | 4 kohm would draw about 150 uA, the whole current budget. |
| NMOS source follower at VGB | Its gate would have to sit V_GS above VGB, above VDD at V_high at ss. |
| PMOS source follower at VGB | Its V_SG of 0.41 to 0.50 V over the corners would sit in the upper clamp. A divider that takes it out again needs its upper end at VDD - 2 V_SG, about 0.3 V, below node T, so no matched level shift in the divider keeps the clamp at (VDD + V_i)/2. |
| Smaller CC alone | The best passive choice still leaves a slow pole near 87 ns (the plan's section Simulation cost, item 4). |
| Unity-gain amplifier, smaller CC and a two-section gate feed | Chosen. VGB follows CONTROL without a V_GS of its own, so the clamp stays at (VDD + V_T)/2 and follows the corner. |

The buffer is a five-transistor amplifier in unity gain. MBUF1 and MBUF2 are the NMOS input pair, with MBUF1 on CONTROL and MBUF2 on VGB, and MBUF3 and MBUF4 are the PMOS mirror. MBUF5 is the tail, biased at 12 times the current that RBUF sets in MBUF6. An NMOS pair works down to V_low at ff, 0.50 V, since its V_GS there is about 0.26 V, which leaves the tail about 0.24 V. A PMOS pair would need its tail above VGB at V_high. The PMOS mirror is wide, so that its V_SG of about 0.45 V puts the drain of MBUF1 near the drain of MBUF2 at the top of the range, where the clamp must be accurate.

The buffer drives VGB with the transconductance of its input pair, 0.67 to 0.86 mS. CC is 2 pF rather than 4 pF, which takes the capacitance behind the gate feed from 5.7 to 3.7 pF, and the feed has two RC sections, RG1 with CD and RG2 with CG. Two sections of 1.5 ns each leave 0.77 mV of carrier at VGB, where one section would need 13 ns for 2 mV. The hand figures below model VGB as the pair's transconductance into CD, then RG1 into CG, then RG2 into CC and the C_gg of 1.69 pF. The run forces node B with no input and reads the frequencies where VGB and the gate fall 3 dB below CONTROL, with node B at 0.32 V as at the top level.

| Corner | Pair transconductance (mS) | Tail current (uA) | VGB, hand (MHz) | VGB, run (MHz) | Gate, hand (MHz) | Gate, run (MHz) |
|---|---|---|---|---|---|---|
| tt | 0.760 | 68.3 | 14.5 | 16.3 | 10.0 | 12.7 |
| ss | 0.673 | 57.9 | 12.8 | 13.5 | 9.4 | 10.6 |
| ff | 0.865 | 80.6 | 16.8 | 19.9 | 10.7 | 15.1 |

The run is 5 to 41% faster than the hand figures. The hand model takes C_gg at 1.69 pF at every corner and no other capacitance, and this page did not trace the difference further. Neither response peaks, so the loop is well damped. The slowest gate bandwidth, 10.6 MHz at ss, is a time constant of 15 ns.

The buffer is not exact. Its short input pair sees different drain voltages, VDD - V_SG of MBUF3 on one side and VGB on the other, and its gain of about 16 turns that into an offset of VGB against CONTROL.

| Corner | Offset with node B at 0.32 V, near the top (mV) | Offset with node B at 0.65 V, near no input (mV) |
|---|---|---|
| tt | -2.4 | +8.0 |
| ss | -6.1 | +3.3 |
| ff | +1.6 | +12.2 |

The trim takes out the offset at the low end. The offset at the top moves the clamp by up to 6 mV, which the characterisation step counts with R8.

The hand benches take a choke of 100 nH and a blocking capacitor of 1 nF. With the 1 uH and 100 pF of the first bench, the pair resonated at 16 MHz with a Q near 9, inside the buffer's band, and each step of drain current rang back through the gate into VGB by about 2 mV.

## Driver fingers and gate pole

Magic extracts each finger of MD as a device of its own, and each costs the simulator a model evaluation at every time step, so MD has the fewest fingers whose gate pole is at least five times the carrier, 12 GHz. Each finger is contacted at both ends, so a finger of width W_f and length L has a gate resistance of R_sh W_f / (12 L), and n fingers in parallel give R_g = R_sh W / (12 L n^2). The sheet resistance is the kit's own, 3 ohm per square, which is the `rshg` that the kit's RF mode of sg13_lv_nmos models.

`inura run doc/gate_pole.sp` gives C_gg of MD, with the overlap capacitances, at V_GS 0.79 V and V_DS 1.2 V with the source grounded, where it is largest. It is 1.69 pF at 18 fingers and 1.65 pF at 128 fingers. The rule then asks R_g of 1/(2 pi x 12 GHz x 1.69 pF) = 7.86 ohm at most.

| Fingers | Finger width (um) | R_g by hand (ohm) | Gate pole by hand (GHz) |
|---|---|---|---|
| 16 | 80.0 | 9.61 | 9.8 |
| 17 | 75.3 | 8.52 | 11.1 |
| 18 | 71.1 | 7.60 | 12.4 |
| 32 | 40.0 | 2.40 | 39.2 |

MD therefore has 18 fingers of 71.1 um, for W 1279.8 um. The kit's model adds about 0.15 ohm at 18 fingers for the gate contacts and the gate extension beyond the channel, which leaves the pole at 12.2 GHz. In `layout/draw_cores.py` the fingers are tied by a poly bar and a Metal1 strap below and above the channel, and a riser of Metal1, Metal2 and Metal3 on the right joins the two straps. The draw script estimates 0.46 ohm for the riser and 0.71 ohm end to end for the upper strap at the kit's typical sheet resistances, and the extraction holds both.

The same run checks the hand figure against the RF mode (rfmode=1), where the gate resistance is the input resistance at 2.4 GHz less that of the normal mode. The table compares the part that depends on the finger count, taken against 128 fingers in both columns.

| Fingers | By hand, less 128 fingers (ohm) | RF mode, less 128 fingers (ohm) |
|---|---|---|
| 16 | 9.46 | 9.48 |
| 17 | 8.37 | 8.38 |
| 18 | 7.45 | 7.46 |
| 32 | 2.25 | 2.25 |

The two agree within 0.02 ohm. The RF mode also adds a fixed 40 ohm, the kit's `rgo`, once for each model instance whatever its finger count, so its whole gate resistance at 18 fingers is 47.7 ohm and its pole 1.98 GHz, below the carrier. That share depends on how a netlist splits the device. The schematic's one instance of 18 fingers gets 40 ohm, while the extraction's 18 single-finger instances would get 40 ohm / 18 = 2.2 ohm. This page therefore counts the finger term in the rule. Every bench runs the normal mode, which holds no gate resistance at all.

## Hold check at tt, ss and ff

`doc/hold_check.sp` drives RF_IN from an ideal source through the staircase of the plan's tracking bench, nine levels 2.5 dB apart up to 0.6 V and a level 6 dB above the top. Level 5, 10 dB below the top, settles for 0.3 us. The top and level 5 follow for 0.3 us each, and levels 1 to 4, 6 to 8 and the level above the top for 0.15 us each. The staircase leaves out the tracking bench's two meeting holds. It runs at code 0 and at code 7, the two ends of the trim. The movement is the change of cycle-averaged VGB from the carrier cycle that starts 60 ns before the end of a hold to the last cycle of the hold. The table gives the larger movement of the two codes, from `inura run doc/hold_check.sp --corner tt ss ff` on 2026-12-23, on the present schematic with the trim units, the floor copy and the lower clamp.

| Hold | Level | Length (us) | tt (mV) | ss (mV) | ff (mV) |
|---|---|---|---|---|---|
| 1 | 5 | 0.3 | 0.00 | 0.00 | 0.00 |
| 2 | 9, the top | 0.3 | 0.01 | 0.01 | 0.00 |
| 3 | 5 | 0.3 | 0.00 | 0.00 | 0.00 |
| 4 | 1 | 0.15 | 0.02 | 0.03 | 0.01 |
| 5 | 2 | 0.15 | 0.00 | 0.00 | 0.00 |
| 6 | 3 | 0.15 | 0.00 | 0.01 | 0.00 |
| 7 | 4 | 0.15 | 0.01 | 0.01 | 0.00 |
| 8 | 6 | 0.15 | 0.02 | 0.08 | 0.04 |
| 9 | 7 | 0.15 | 0.07 | 0.13 | 0.06 |
| 10 | 8 | 0.15 | 0.14 | 0.23 | 0.12 |
| 11 | 6 dB above the top | 0.15 | 0.15 | 0.33 | 0.07 |

Every hold moves less than 0.5 mV over its last 60 ns, by 0.33 mV at most. The gate of MD lags VGB behind the gate feed. Its mean over 20 cycles moves by at most 0.55 mV over the same 60 ns, at ss 6 dB above the top. The benches page gives the drift of the two settling holds over their last 0.1 us, which the settling rule reads. The run takes the gate's mean over 20 cycles, since a one-cycle mean of its 0.4 V swing carries about 1 mV of error from where the window's edges fall between time points.

The same runs give the other targets.

| Target | tt | ss | ff |
|---|---|---|---|
| residue at the top level, at most 2 mV | 0.71 mV | 0.53 mV | 0.97 mV |
| residue 6 dB above the top | 1.43 mV | 1.06 mV | 1.94 mV |
| VDD current at the top level, code 7, at most 150 uA at ff | 106.6 uA | 88.2 uA | 130.8 uA |
| VDD current 6 dB above the top, code 7 | 109.6 uA | 90.8 uA | 134.4 uA |
| VGB rises from level to level and through 6 dB above the top, codes 0 and 7 | yes | yes | yes |

At code 0, VGB runs from 533.9 mV at level 1 to 737.8 mV at the top and 772.6 mV above it at tt, from 566.1 to 777.0 and 796.0 mV at ss, and from 505.8 to 697.8 and 751.2 mV at ff.

The plan's headroom lines at the top level follow, at code 0 and code 7, the two ends of the trim. M1's margin is its drain-source voltage less its V_DSsat, with the drain at node A and the source at DETECTOR_SOURCE, and the line reads its least value over the last 20 cycles. M2's current is the drain current that the run saves.

| Headroom line | tt | ss | ff | Holds |
|---|---|---|---|---|
| M1 margin above V_DSsat at the crest, at least 100 mV, code 0 | -4.0 mV | -18.0 mV | 10.5 mV | no |
| the same, code 7 | -135.2 mV | -130.4 mV | -138.6 mV | no |
| M2 current at the top level, below 1 uA, code 0 | 0.63 uA | 0.31 uA | 1.10 uA | no at ff |
| the same, code 7 | 0.21 uA | 0.08 uA | 0.43 uA | yes |
| least rise of VGB from a level to the next, through 6 dB above the top, codes 0 and 7 | 0.70 mV | 1.08 mV | 0.49 mV | yes |
| MD peak V_DS, V_DG and V_GS at most 1.5 V at the top level | 1.352, 1.029 and 0.604 V | 1.350, 0.996 and 0.644 V | 1.355, 1.062 and 0.562 V | yes |

Two lines miss. M1's margin misses at both ends of the trim at every corner, since the detector follows the crest and swings its gate by about the source's amplitude, which takes M1 into triode at the crest. `test:headroom_detector_saturation` lists it. M2 carries 1.10 uA at ff and code 0 with the ideal source at 0.6 V, where the characterisation, with the 50 ohm port and its networks at its own top level, reads 0.55 uA. `test:headroom_control_off_current` lists that. 6 dB above the top the drain of MD peaks at 1.498 V at ff, just inside the stress limit, above the range that the stress line covers. The characterisation page gives the same lines over all eight codes with the port and its networks.

## Check at tt with 1 us levels

`doc/starting_sizes.sp` drives RF_IN from an ideal source in nine levels 2.5 dB apart up to 0.6 V, holds each level for 1 us, then steps 6 dB above the top, at code 4. The driver sees an ideal choke and 11 ohm. The table gives its run of 2026-12-23 on the present schematic, with the trim units, the floor copy and the lower clamp.

| Figure | Value |
|---|---|
| VGB at no input, codes 0 to 7 | 0.533, 0.536, 0.539, 0.542, 0.545, 0.548, 0.552, 0.555 V |
| trim step at no input | 2.7 to 3.6 mV |
| secant of VGB against the gate of M1, codes 4 to 5, with the floor copy's path | 0.31 |
| VGB over the nine levels, then 6 dB above the top | 0.546, 0.547, 0.549, 0.553, 0.559, 0.569, 0.619, 0.694, 0.757, then 0.773 V |
| VDD current at no input, at the top level, and 6 dB above it | 86.9, 104.7 and 108.3 uA |
| driver drain current at the lowest level, at the top level, and 6 dB above it | 8.49, 18.57 and 22.69 mA |
| drain peak and gate peak of MD at the top level | 1.385 V and 1.146 V |
| node T at the top level, and 6 dB above it | 0.349 V and 0.349 V |

The first run of this deck, on the starting sizes with the series trim ladder and MT at 2 um, read trim steps of 10.4 to 13.5 mV and a DC gain of 5.96 from the gate of M1 to VGB. The lower clamp now holds VGB near FLOOR at no input, so the gain at no input is small, and the floor copy sets the trim step.

## What these checks leave out

The checks drive RF_IN from an ideal source in place of the 50 ohm port and its match. The top level of 0.6 V is the hand figure of step 3, not the power where equation (2) meets V_high, which the characterisation step computes. The hold check runs at two codes of the trim, not at the code that the tracking bench chooses for each die.

In the first 1 us run at tt, with MT at 2 um, VGB reached 0.790 V 6 dB above the top, 8 mV above the V_high of the two-point line. CONTROL sat at the upper clamp, (1.2 V + 0.387 V)/2 = 0.793 V with node T as the run read it, and the buffer's offset took 3 mV off. On the present schematic the hold check reads CONTROL 6 dB above the top at code 0 at 0.774, 0.801 and 0.749 V at tt, ss and ff, with node T at 0.349, 0.402 and 0.302 V. The characterisation page sets the clamp against the fitted V_high.

The kit's RF mode puts the whole gate resistance of MD at 47.7 ohm and the gate pole below the carrier, as the section on the gate pole shows. No bench models that resistance, and the kit does not settle how much of the fixed 40 ohm a driver of this size really has.
