# Starting sizes

This page gives the sizes that the block's schematic starts from, the short hand calculation behind them, and one check at the typical corner. The sizing step replaces these sizes later. Every size here is the one in the schematics in `xschem/`, which are the only source of sizes.

## Sizes

| Element | Device | Size | Value |
|---|---|---|---|
| MD | sg13_lv_nmos | W 1279.8 um, L 0.13 um, 18 fingers of 71.1 um | |
| RS | rsil | w 10 um, l 20 um | 14.9 ohm |
| CC | cap_cmim | 51.6 x 51.6 um | 4.0 pF |
| RG | rppd | w 0.5 um, l 19.2 um | 10.0 kohm |
| CD | cap_cmim | 36.5 x 36.5 um | 2.0 pF |
| CDET | cap_cmim | 14.1 x 14.1 um | 0.30 pF |
| CAT | cap_cmim | 19.5 x 19.5 um | 0.57 pF |
| M1 | sg13_lv_nmos | 2 units of W 8 um, L 2 um (16 um2 each) | |
| M1R | sg13_lv_nmos | 2 units of W 8 um, L 2 um | |
| RDB | rppd | w 0.5 um, l 96 um | 49.5 kohm |
| RB0 | rppd | w 0.5 um, l 170 um | 87.5 kohm |
| RB1, RB2, RB3 | rppd | w 0.5 um, l 7.7, 15.4 and 31.1 um | 4.1, 8.1 and 16.1 kohm |
| MS0, MS1, MS2 | sg13_lv_nmos | W 4 um, L 0.13 um | |
| R1 | rppd | w 0.5 um, l 87 um | 44.8 kohm |
| CA, CF1 | cap_cmim | 18.26 x 18.26 um | 0.50 pF |
| RF1 | rppd | w 0.5 um, l 96 um | 49.5 kohm |
| M2 | sg13_lv_nmos | W 0.5 um, L 2 um | |
| RM2 | rppd | w 0.5 um, l 10 um | 5.3 kohm |
| R2, R3 | rppd | w 0.5 um, l 115 um | 59.2 kohm |
| MT | sg13_lv_nmos | W 2 um, L 1 um | |

The resistor values follow the kit's formula in its xschem symbols, 140 ohm of heads plus 260 ohm per square for rppd, and 7 ohm per square plus 0.45 ohm per head for rsil. A cap_cmim gives 1.5 fF/um2.

The trim resistors sit in series between RB0 and the reference, and each switch shorts one of them. A higher code shorts more resistance, so it raises the reference current, as the plan asks. The weighted resistors are in series rather than in parallel because parallel branches would need several megohms of rppd for a step of a few percent.

## Hand calculation

The figures below come from runs on the schematic, `inura run doc/starting_vlow.sp`, `inura run doc/starting_sizes.sp` and `inura run doc/gate_pole.sp`, made on 2026-12-22 on this commit's schematic at tt with the shared settings of the timing page (reltol 3e-5, KLU, a step of one 32nd of the carrier period). The first forces VGB and gives the driver's current and gain against bias. The second leaves VGB free, steps RF_IN through the range and prints the operating points. The third gives the gate capacitance and gate resistance of MD.

1. **Driver.** MD at W 1279.8 um with RS of 15 ohm is the plan's driver. The forced-bias run gives I_D of 10.76 mA at 0.6 V and 19.90 mA at 0.8 V. A line through those two points gives G_m = 45.7 mS and V_i = 0.6 V - 10.76 mA / 45.7 mS = 0.365 V, so V_high = (1.2 V + 0.365 V)/2 = 0.782 V and I_D(V_high) is about 19.1 mA. The driver of 128 fingers gave 17.84 mA at 0.8 V. Wider fingers carry more current at the same bias, because the kit's model has a narrow-width effect.
2. **Load.** The stress bound asks VDD + I_D Z_opt at most 1.45 V at ff. This page does not simulate ff. Taking about 20% more current there than at tt, 22.9 mA, gives Z_opt = 0.25 V / 22.9 mA = 10.9 ohm, and the benches here use 11 ohm.
3. **Top level.** The drain must swing its full I_D at the top level, so the gate needs about 19.1 mA / 45.7 mS = 0.42 V of swing. CC of 4 pF against the gate passes about 0.8 of the RF_IN swing, so the top level is about 0.49 V of amplitude at RF_IN. The check below reads a gate peak of 1.156 V at that level, 0.39 V above the gate's DC level, so the hand figure is a little low.
4. **V_low.** The gain into 11 ohm is 6.07 dB at 0.79 V and falls to 5.07 dB at 0.540 V, so V_low is about 0.54 V at tt. The series match is 4.17 nH, which resonates the 1.05 pF that RF_IN presents with VGB forced at 0.79 V.
5. **Upper clamp.** With M2 off, VGB = (VDD + V_T)/2 with R2 = R3 = 59 kohm. MT carries (1.2 V - 0.39 V)/118 kohm, about 6.9 uA, and must then sit at V_i, about 0.365 V. MT at W 2 um, L 1 um is a starting guess. The characterisation step sizes it so that node T equals V_i (review finding R8).
6. **Gate control.** Holding VGB at V_low takes I_M2 = 2 (V_high - V_low)/R2, about 8 uA. M2 is narrow and long (W 0.5 um, L 2 um) so that it turns off at a node-B voltage that still leaves M1 in saturation, and RM2 of 5.3 kohm softens the turn-off so that the DC gain stays low.
7. **Detector.** M1 runs at about 11 uA, (1.2 V - 0.69 V)/44.8 kohm, with an overdrive near 0.13 V in moderate inversion. Its mean current rises by K a^2/2 with K near 11 uA/(0.13 V)^2 = 0.65 mA/V^2. Node A must fall about 0.35 V from no input to the top, which takes 7.8 uA and so an amplitude a of about 0.15 V at the gate of M1.
8. **Attenuator.** CDET/(CDET + CAT + C_gate) = 0.30/(0.30 + 0.57 + about 0.2) = 0.28, which gives 0.14 V at the gate of M1 for 0.49 V at RF_IN. The check below reads a crest 0.137 V above the gate's DC level.
9. **Trim.** The reference carries about 11 uA through about 100 kohm. One LSB of 4.1 kohm changes that current by about 4%, which moves the gate of M1 by about 2 mV and VGB by the DC gain times that.
10. **Filter.** The poles are R1 CA = 22 ns, RF1 CF1 = 25 ns, RDB (CAT + CDET + C_gate) = 53 ns, (R2 || R3) CD = 59 ns and RG CD = 20 ns, all within the plan's 60 ns for one pole.
11. **Residue.** The gate of MD swings about 0.39 V at the top level, and RG with CD divides that by 10 kohm / 33 ohm, which leaves about 1.3 mV at VGB.
12. **Current.** R1, the reference and R2 each carry about 11 uA, about 33 uA in all.
13. **Mismatch.** Each of M1 and M1R has 32 um2 of gate, so the kit's 3.9 mV um gives 0.69 mV for each device and 0.98 mV for the pair. With the DC gain of 6.3 below, the sigma of VGB at no input is about 6.1 mV, within the budget of 14 mV.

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

## Check at tt

`doc/starting_sizes.sp` drives RF_IN from an ideal source in nine levels 2.5 dB apart up to 0.49 V, holds each level for 1 us, then steps 6 dB above the top. The driver sees an ideal choke and 11 ohm. The table holds the plan's headroom lines at tt, code 4, from the run named above.

| Headroom line | Figure | Holds |
|---|---|---|
| node A at no input within 30 mV of the node-A voltage that holds VGB at V_low | VGB at no input is 0.563 V against V_low of 0.540 V. Between codes 3 and 4, node A moves 1.11 mV for each mV of VGB, so node A sits about 26 mV from the V_low point. | yes |
| M1 saturated at the crest of the top level, V_DS at least 100 mV above V_DSsat | least V_DS - V_DSsat of one M1 unit over the top level is 0.160 V | yes |
| node A at the top level low enough that M2 carries under 1 uA | node A at 0.346 V, M2 at 3.70 mV / 5.3 kohm = 0.70 uA | yes |
| VGB rises from level to level and through 6 dB above the top | 0.566, 0.569, 0.573, 0.581, 0.595, 0.618, 0.655, 0.710, 0.769, then 0.794 V | yes |
| MD peak V_DS, V_DG and V_GS at most 1.5 V at the top level | drain peak 1.385 V, gate peak 1.156 V | yes |

The same run gives the figures below.

| Figure | Value |
|---|---|
| VGB at no input, codes 0 to 7 | 0.516, 0.526, 0.538, 0.550, 0.563, 0.576, 0.590, 0.604 V |
| trim step at no input | 10.9 to 14.2 mV |
| DC gain from the gate of M1 to VGB, codes 4 to 5 | 6.3 |
| VDD current at no input, code 4 | 31.8 uA |
| VDD current at the top level, and 6 dB above it | 36.1 uA and 42.1 uA |
| driver drain current at the lowest level, at the top level, and 6 dB above it | 9.33, 19.07 and 23.25 mA |
| node T at the top level, and 6 dB above it | 0.383 V and 0.387 V |

## What this check leaves out

The check covers tt only, with an ideal source at RF_IN in place of the 50 ohm port and its match. The top level of 0.49 V is the hand figure of step 3, not the power where equation (2) meets V_high, which the characterisation step computes.

6 dB above the top, VGB reaches 0.794 V, 11 mV above V_high. That is the upper clamp itself, since (1.2 V + 0.387 V)/2 = 0.793 V with node T as the run reads it. The clamp sits above V_high because MT is not sized to V_i yet (review finding R8). The first run of this check read 0.824 V there at ngspice's default tolerance, and that lift was the tolerance error that the timing page describes.

The holds of this check are 1 us, not the plan's 0.3 us. `inura run doc/hold_check.sp` holds levels 7, 8 and 9 for 0.3 us each. At the end of each hold, cycle-averaged VGB is 0.6429, 0.6881 and 0.7435 V, which is 12.6, 21.6 and 25.3 mV short of the 1 us values above. Over the last 60 ns of each hold it still moves by 3.2, 5.4 and 6.3 mV. The chain of filter poles is therefore too slow for 0.3 us holds, although each pole alone is within 60 ns. signoff/pending lists this case.

The kit's RF mode puts the whole gate resistance of MD at 47.7 ohm and the gate pole below the carrier, as the section on the gate pole shows. No bench models that resistance, and the kit does not settle how much of the fixed 40 ohm a driver of this size really has.
