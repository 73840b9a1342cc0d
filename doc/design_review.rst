Design review
=============

This table keeps the findings of the plan's design review (Inura architecture, design review of the first plan), of the second review of the plan, of the review of the simulation-cost change, of the review at the second landing, of the review of the shape change, of the review of the knee as built and of the review of the sized block, one row each. Each row names the test or run that covers the finding, or the open item in ``signoff/pending`` that will. The starting-sizes runs are ``inura run doc/starting_sizes.sp`` and ``inura run doc/gate_pole.sp`` on the schematic at tt, and ``inura run doc/starting_vlow.sp``, ``inura run doc/buffer_loop.sp`` and ``inura run doc/hold_check.sp`` at tt, ss and ff, described in the starting-sizes page. The starting-sizes runs other than the hold check had MT at its starting width of 2 um, and the hold-check run named here was made again on 2026-12-23 on the present schematic, with the trim units, the floor copy and the lower clamp, where a row gives no other schematic. ``inura characterise`` (``make characterise``) is described in the characterisation page, and its figures here come from its run of 2026-12-23 on the schematic with MT at 3.24 um. The sign-off named here is the one that ``bash .ci/run`` ran on a fresh clone on 2026-12-23 on the block's schematic, and the benches page describes it and ``doc/branch_currents.sp`` and ``doc/residue_without_cd.sp``. The tolerance runs, ``make converge``, ``make solvers`` and ``make rate`` are described in the timing page. Every run named here used the shared settings of ``signoff/simulation.toml`` (reltol 1e-4, KLU, a step of one 32nd of the carrier period) unless its row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - With R1 at 10 kohm, M1 is forced to 73 uA, the carrier drives it into triode and cutoff, and VGB falls from 0.557 to 0.409 V over the nine levels while the target rises.
     - high
     - Carrier bypass CA at node A, a near-threshold detector of a few uA with a high R1, an attenuator at the gate of M1, and the headroom table as sizing constraints.
     - The tracking bench on the schematic in the sign-off of 2026-12-23 with the meeting holds shows VGB rising from each held power to the next and through 6 dB above the top at tt, ss and ff with the chosen codes, by at least 2.82, 0.43 and 1.37 mV a step, and by at least 1.99 mV over the 40 samples. At tt it runs from 550.6 mV at the lowest level to 769.0 mV at the top and 771.8 mV above it. The hold-check run shows it rising at codes 0 and 7. The tracking error itself misses, and ``spec:tracking_error/schematic`` lists it.
   * - R2
     - A pair of W 2 um, L 0.5 um with a DC gain near 7 gives a sigma of VGB near 42 mV, which eight 15 mV codes can't cover, and no code qualifying had no rule.
     - high
     - A mismatch budget (sigma of VGB at most 14 mV, unit gate area at least 8 um2, span of 7 LSB + 30 mV) and a fallback when no code qualifies.
     - The starting sizes use 16 um2 units, two for each device. ``inura characterise`` gives a DC gain of 5.99 from the gate of M1 to VGB at tt, code 4, and a sigma of VGB at no input of 6.97 mV from the kit's mismatch parameters, with M1 and M1R, M2, MT and the buffer's pair and mirror counted. 40 mismatch samples of the same operating point give 6.90 mV. The trim bench over sign-off's 40 samples on 2026-12-23 puts each sample's VGB at code 4 from 14.8 mV below to 14.1 mV above the nominal die (sigma 6.69 mV), against a span from code 0 to code 7 of at least 80.7 mV. Every sample's span holds V_low at tt, since VGB at code 0 is at most 528.2 mV and at code 7 at least 582.6 mV against V_low of 537.0 mV. The tracking bench found a qualifying code for every sample.
   * - R3
     - The VDD current is 181 uA at tt and 211 uA at ff with no input, over the 200 uA row before the top level adds more.
     - high
     - A few-uA detector, a ratioed reference in unit fingers, R2 and R3 of 60 kohm or more, and a 150 uA design target at ff, top level, code 7.
     - With the VGB buffer the first starting-sizes run gave 97.9 uA at no input and 117.7 uA 6 dB above the top at tt, code 4, and its run of 2026-12-23 on the present schematic gives 86.9 and 108.3 uA. The hold-check run of 2026-12-23 on the present schematic gives 130.8 uA at ff, top level, code 7, within the 150 uA target, and 134.4 uA 6 dB above the top. ``inura run doc/branch_currents.sp --corner ff`` of 2026-12-23 on the present schematic gives the node voltages and the transistor currents at no input with code 7, and the branch currents by hand at the kit's best-case sheet resistances add up to 111.4 uA against 111.3 uA for the whole VDD current of the same run and of ``inura run benches/trim.sp --corner ff``, as the benches page shows. The earlier run on the schematic with the series trim ladder read 117.5 uA by hand against 118.0 uA. On the schematic the row reads 101.8 to 135.7 uA at tt, ss and ff in sign-off.
   * - R4
     - With Z_opt of 200 ohm, the drain crest of MD reaches 2.06 V at tt and 2.25 V at ff against the kit's 1.5 V, and no row saw it.
     - high
     - Z_opt chosen so that VDD + I_D Z_opt is at most 1.45 V at ff, and the row device_stress on the peak voltages of MD.
     - ``inura characterise`` picks Z_opt = 11.10 ohm from I_D(V_high) of 22.51 mA at ff, so VDD + I_D(V_high) Z_opt is 1.407, 1.375 and 1.450 V at tt, ss and ff against the 1.5 V limit. Its code sweep through the 50 ohm port and the networks, at all eight codes, reads a drain-source peak of MD at the top level of at most 1.364, 1.377 and 1.377 V in its run of 2026-12-23 on the present schematic. The tracking bench's stress figure on the schematic is 1.361, 1.377 and 1.376 V at tt, ss and ff in the sign-off of 2026-12-23, within the hand figure at tt and ff and 2 mV above it at ss, where the top level lies 2.0 dB above the power at which equation (2) meets V_high.
   * - R5
     - Opening CF1 moves the residue at VGB only from 1.94 to 2.49 mV, because the carrier reaches VGB through RG and CD holds it down, so a CF1 fault could not be caught.
     - high
     - The residue fault opens CD, and opening CF1 stays a further LVS fault.
     - ``inura run doc/residue_without_cd.sp --corner tt ss ff`` opens CD through the series resistor of its model at code 4 with the port and networks. The residue at the top level rises from 0.85, 0.63 and 1.17 mV to 11.7, 10.1 and 13.8 mV at tt, ss and ff, and 6 dB above the top from 1.69, 1.25 and 2.35 mV to 22.9, 19.7 and 26.8 mV, so the fault can be caught at every corner. The fault itself waits for the block's layout under ``fault:filter_capacitor_open_residue``.
   * - R6
     - Predicting each code's curve as a shifted code-4 curve picks code 4 (35 mV, failing) on a die where code 5 gives 24 mV.
     - medium
     - Candidates from the no-input operating points, a staircase for each, and a choice from the measured curves.
     - ``tests/test_post.py::test_r6_selection_takes_the_measured_curve`` builds the die, reads 35.0 mV for code 4 and 24.0 mV for code 5, and the post script chooses code 5 in either order. The exhaustive comparison in ``inura calibrate`` is open under ``step:calibration``.
   * - R7
     - Settling on raw VGB fails on ripple alone, and settling against the end of a 6 us window passes a 1.5 us tail that settles at 5.87 us.
     - medium
     - Settling on cycle-averaged VGB, the final value from the last 20 cycles, and no value where the average still drifts by more than 0.1 mV over the last 0.1 us of the bench's 0.3 us hold (0.3 mV over 0.3 us while the holds were 0.5 us).
     - ``tests/test_post.py`` reads a 100 ns tail with 4 mV of carrier ripple as settled in 0.351 us in a 1.5 us hold, and as no value in the bench's 0.3 us hold, where it still drifts by 8.5 mV over the last 0.1 us. It reads a 1.5 us tail as no value in a 0.3 us hold and as 5.543 us in an 8 us hold, a step that never leaves the 3 mV band as no value, a drift of 0.09 mV over the last 0.1 us as settled and one of 0.11 mV as no value. The hold check of the benches page drifts by at most 0.03 mV over the last 0.1 us of the two 0.3 us settling holds at tt, ss and ff, codes 0 and 7. On the schematic the settling row reads 0.060 to 0.083 us at tt, ss and ff and 0.071 to 0.073 us over the 40 samples in the sign-off of 2026-12-23 with the 0.3 us settling holds.
   * - R8
     - The upper clamp sits 20 to 25 mV above (VDD + V_i)/2 at every corner, and no code moves it.
     - high
     - MT sized so that V_T equals the stage's V_i at tt, and a tracking budget that counts one whole trim step.
     - The clamp acts on CONTROL, which the VGB buffer copies to VGB. ``inura characterise`` sizes MT at W 3.24 um, L 1 um, which puts node T at 0.3476 V against the stage's fitted V_i of 0.3477 V at tt. With M2 off, VGB then sits 2.2 mV below V_high at tt, 13.4 mV below it at ss and 7.1 mV above it at ff, because MT tracks the stage's V_i over the corners only in part. The tracking rows at the top level are open under ``spec:tracking_error``. The 0.824 V of the first run at tt was the tolerance error of C2, not a lift above the clamp.
   * - R9
     - At the plan's first limits the spec check alone takes 25 to 35 min on 2 cores, and passes 45 min once the extracted block is 1.1 to 1.25 times slower than the schematic.
     - high
     - One tracking bench that carries the settling steps, 0.3 us holds, and a budget of runs times simulated time times the measured rate of the extracted block.
     - The first rate run measured the extracted driver of 128 fingers at 123.8 s per simulated us. With 18 fingers, the VGB buffer, reltol 1e-4, KLU and 32 steps a period, the rate run measures the extracted driver at 20.3 s and the block with extracted leaf cells at 45.4 s per simulated us. The rate run of the current schematic, with MT at 3.24 um, puts the block with extracted leaf cells at 47.9 s per simulated us. The staircase holds the two meeting powers and settling holds of 0.3 us in place of 0.5 us, 2.4 us in all. The tracking bench with two staircases takes 129 s of wall time on the schematic at tt, and by the plan's arithmetic the timing page projects a whole sign-off at 94.6 min on 2 cores with two staircases in every tracking run and 47.7 min with one, against 40 min, so the finding stays open under ``test:signoff_time``. The whole ``bash .ci/run`` on the schematic took 1045 s on 8 cores and 3160 s pinned to 2 cores.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - Case
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - The tracking error is judged only at the nine levels. A square-law detector whose worst error at the levels is 25 mV is 34 mV off at 8.3 dB below the top, where the target leaves V_low between two levels.
     - The post script interpolates VGB between levels and adds the errors at the two powers where the target meets V_low and V_high.
     - The post script reads the error every 0.05 dB between the levels and at the two powers where V_target meets V_low and V_high. ``tests/test_post.py::test_tracking_error_reads_the_power_where_the_target_leaves_v_low`` puts VGB 25 mV above V_target at every level and reads 37.85 mV at the power where V_target leaves V_low, as the hand figure gives.
   * - 2
     - Each filter pole meets 60 ns, but three such poles in cascade leave 12% of a step after 0.3 us, so an unsettled level can read a passing error.
     - tracking_error_mv gets no value when cycle-averaged VGB moves more than 0.5 mV over the last 60 ns of any hold, and the pole limit comes from the step response of the whole cascade.
     - At the first sizes, 0.3 us holds at tt left VGB 12.6 to 25.3 mV short and still moving 3.2 to 6.3 mV over the last 60 ns. With the VGB buffer and the shorter filter poles, the hold-check run holds the plan's staircase at tt, ss and ff, codes 0 and 7. In its run of 2026-12-23 on the present schematic VGB moves at most 0.33 mV over the last 60 ns of any hold, and 0.36 mV in the run before the trim units and the floor copy. The post script leaves tracking_error_mv without a value where any level moves by more than 0.5 mV over its last 60 ns, which ``tests/test_post.py::test_tracking_error_just_past_the_movement_limit`` holds at 0.49 and 0.51 mV.

Review at the second landing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - The tracking error interpolates VGB linearly in dB between the nine levels. At tt V_target meets V_high 1.04 dB below the top, between the two highest levels, so a die that sits on V_target at every level reads 27.4 mV against the 30 mV row.
     - high
     - The staircase also holds the two powers where this die's V_target meets V_low and V_high, computed in the deck from its own line fit and gain before the transient, and the error interpolates between all held powers.
     - ``tests/test_post.py::test_perfect_die_with_and_without_the_meeting_holds`` puts VGB on V_target at every hold of the die of review finding R6, whose V_target meets V_high 1.04 dB below the top. It reads 27.41 mV from the nine levels alone and 3.24 mV with the meeting holds, each within 0.01 mV of its hand figure (the corner's chord, and the widest chord between held powers). ``test_tracking_error_of_a_die_off_target_at_the_v_low_meeting_alone`` reads 25.0 mV for a die 25 mV above V_target at the V_low meeting only. ``tests/test_benches.py`` runs the deck's steps up to the staircase on the block's schematic at tt, ss and ff, and the meeting powers that it prints lie within 0.00011 dB of ``inura.equations.input_dbm_at`` on the same sweeps. The post script fails a run whose printed meeting power, or its hold, lies more than 0.01 dB from the die's own, and ``tests/test_post.py`` holds that at 0.009 and 0.011 dB and fails a missing or garbled meeting line. In the sign-off of 2026-12-23 the meeting holds sit at -8.09 and -1.04 dB from the top at tt, -8.98 and -2.01 dB at ss and -7.25 and -0.09 dB at ff, and the tracking error reads 76.8, 70.4 and 81.2 mV, where the nine levels alone read 78.1, 72.0 and 82.0 mV.
   * - T2
     - VGB rises from the lowest level on while the target stays at V_low up to 8.1 dB below the top, and a minimax fit shows that no rise starting at no input can meet 30 mV once VGB may not fall below V_low: a square-law rise reaches 34.8 to 39.1 mV and an exponential one 23.0 to 27.0 mV.
     - high
     - A floor near V_low at a fixed fraction of the span from a threshold replica to VDD, a knee whose amplitude the trimmed detector bias sets, and a rise nearly linear in amplitude above it.
     - ``inura shape`` reproduces the plan's bound within 0.1 mV in eleven of twelve figures, and reads the exponential at ff 0.7 mV lower, as the shape page explains. ``tests/test_shape.py`` reads the hinge target as 0 and refuses a curve 1 mV below V_low. The block now has a threshold replica, a lower clamp on VGB whose floor rises with the trim code, a crest-following detector and equal trim steps, and the tracking bench picks its codes from the knee line. Sign-off on the schematic of 2026-12-23 reads 25.0, 26.4 and 27.4 mV at tt, ss and ff, where the starting sizes read 76.8, 70.4 and 81.2 mV, so the row holds at the corners. Over the 40 samples it reads 23.9 to 30.5 mV, and ``spec:tracking_error_mc/schematic`` lists the one sample above 30 mV.

Review of the simulation-cost change
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - The VGB pole was taken as (R2 or R3) CD, 59 ns, but VGB also charges CC and the gate of MD through RG, so the pole is near 240 ns and 0.15 us holds leave VGB far short.
     - high
     - Less capacitance behind RG, or a low-impedance, low-current driver of VGB, with the residue target unchanged.
     - A unity-gain buffer drives VGB from CONTROL, CC is 2 pF, the gate feed has two sections of 1 kohm and 1.5 pF, and the detector's poles are near 6 ns. The buffer-loop run puts VGB's bandwidth at 13.5 to 19.9 MHz and the gate's at 10.6 to 15.1 MHz over tt, ss and ff, and the hold-check run moves VGB by at most 0.36 mV over the last 60 ns of each 0.15 us hold at tt, ss and ff. The residue at the top level is 0.55 to 1.01 mV and the VDD current at ff, top level, code 7 is 130.1 uA. Two headroom lines at the ends of the trim still miss, and ``test:headroom_detector_saturation`` and ``test:headroom_control_off_current`` list them.
   * - C2
     - At ngspice's default tolerance the drain current and the gate DC of MD grow with the number of steps a period, so no step could be trusted.
     - high
     - Find the cause, then choose the tolerance and the step together against reltol 1e-5 at 64 steps a period at each corner, in one place that every simulation reads.
     - ``inura run doc/tolerance_driver.sp`` puts the gate DC 4.6, 20.2 and 80.4 mV above VGB at 16, 32 and 64 steps a period at reltol 1e-3, and 0.35 to 0.67 mV at 1e-5. ``inura run doc/tolerance_block.sp`` lifted VGB by 10.1 mV at the top level and 19.6 mV 6 dB above it on the first block, where VGB was held only through R2 and R3. With the VGB buffer the same deck lifts it by 0.6 and 0.8 mV. On the first block ``make converge`` picked reltol 3e-5 at 32 steps a period. With the VGB buffer it picks reltol 1e-4 at 32 steps a period, which agrees at tt, ss and ff, and ``make solvers`` adds KLU. ``signoff/simulation.toml`` holds the choice, and the tests check that decks run with it.
   * - C3
     - The finger count of MD rested on an assumed gate capacitance and sheet resistance, and no simulation showed the gate resistance.
     - medium
     - C_gg and the sheet resistance from the kit, and one check against the kit's RF mode.
     - ``inura run doc/gate_pole.sp`` gives C_gg of 1.69 pF at 18 fingers. With 3 ohm per square and both ends contacted, 18 fingers put the pole at 12.4 GHz by hand, and the RF mode's finger term agrees with the hand figure within 0.02 ohm from 16 to 32 fingers. The RF mode also adds a fixed 40 ohm for each model instance, which the starting-sizes page describes. drc, lvs and pex pass on the driver of 18 fingers with its gate contacted at both ends.

Review of the shape change
--------------------------

The design review's section Review of the shape change records findings S1 to S5 on the plan's change for T1 and T2. S1 to S4 concern this landing, and S5 belongs to the issue that runs one staircase a run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - A floor at a fixed fraction of the span from node T to VDD, acting on CONTROL, sits 14.0 mV below V_low at ss and 11.7 mV above it at ff, because node T misses V_i by -16 and +12 mV and the buffer adds its offset.
     - high
     - A threshold replica that follows the stage's V_i within 3 mV at tt, ss and ff, and a clamp that senses VGB itself.
     - ``inura characterise`` of 2026-12-23 on the present schematic reads node T with M2 off at +1.5, +2.6 and -0.0 mV from V_i at tt, ss and ff, and +1.5 and +1.4 mV at sf and fs, after XRFEED went from 300 to 370 kohm to offset the current that the floor copy feeds into node T. The clamp senses VGB after the buffer. With the fraction at 0.25, VGB at no input lies 1.2 mV below V_low at tt code 1, 1.8 mV below it at ss code 4 and 5.6 to 8.5 mV above it at ff codes 0 and 1, the codes that the code sweep finds best and their neighbours, and ``test:floor_placement`` lists that.
   * - S2
     - With a hard floor VGB at no input is the same at every code, so the trim step rows read near 0 mV and the shorted-switch fault looks like a good die.
     - high
     - A clamp of finite gain, so that each code still moves VGB at no input by 2 mV or more.
     - The clamp's finite gain alone gave steps of 2 mV only where VGB rose 20 to 30 mV below the knee, as the shape page explains, so the floor itself now moves with the code. XMCOPY copies the reference current of M1R into FLOOR through the same trim switches, and the trim is a current source of seven equal PMOS units, so the steps are equal. The trim bench in the sign-off of 2026-12-23 reads 2.75 to 2.88 mV at tt, ss and ff and 2.59 mV at least over the 40 samples, and the shorted-switch fault fails ``spec:trim_step`` there.
   * - S3
     - Levels of 0.1 us moved VGB by up to 2.5 mV over their last 40 ns at ss, so the tracking error would have no value on every die.
     - high
     - Levels stay at 0.15 us, and the settling holds are 0.3 us with a drift window of 0.1 us and 0.1 mV.
     - The tracking bench holds each level for 0.15 us and each settling step for 0.3 us, as the benches page describes, and the sign-off of 2026-12-23 on the new schematic gives a tracking error with a value at every corner, so no level broke the 0.5 mV rule there.
   * - S4
     - Headroom line 1 kept node A within 30 mV of M2's turn-off point, which holds the unclamped VGB near the floor, so the sizing search had no feasible point, and the attenuator's 17 mV swing at the gate of M1 gave a square-law rise.
     - high
     - Line 1 becomes the knee's placement over the trim span, and the detector and attenuator are sized for a near-linear rise above the knee.
     - ``inura characterise`` replaces line 1 by the amplitude where the clamp's injection falls below 10 nA at codes 0 and 7, held against a_low, with short tests of that reading in ``tests/test_headroom.py``. Since the review repairs it reads the knee on the code sweep's staircases, over every hold up to the top with the two meeting holds among the levels, and its run of 2026-12-23 on the present schematic finds 0.183 to 0.263 V at tt, 0.164 to 0.262 V at ss and 0.197 to 0.263 V at ff against a_low of 0.184, 0.165 and 0.204 V, so the line holds at all three corners. Read on the nine levels alone, the run before the repairs found 0.196 and 0.194 V at code 7 at tt and ss and missed there. The plan's condition over 6 sigma of mismatch is not checked, and ``test:headroom_knee_placement`` lists it. The same run's staircases at every code, which also hold the meeting powers, find the least tracking error at codes 2, 4 and 0 at tt, ss and ff. The gate of M1 swings about as much as the source's amplitude, and a bypassed source resistor makes M1 follow the crest. The shape page gives the hand figure of the slope and the plot of the curves.

Review of the knee as built
---------------------------

The design review's section Review of the knee as built records findings K1 to K4 on the knee's landing, the floor copy and the knee line. Each is repaired by an issue, and its row names that issue and the runs that cover it or will.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - K1
     - Each code lifts the floor by about 2.7 mV and moves the knee by one code, and the tracking deck raises a die's codes while its VGB at no input lies below V_low, so the floor picks the code. At tt the best code 2 leaves VGB at no input 1.7 mV above V_low against a sigma of 2.24 mV, 14 of the 40 samples were raised, and sample 3 misses at 30.5 mV.
     - high
     - The raise rule goes, and VGB at no input lies between V_low + 3 sigma and V_low + 8 mV at each corner's knee code, with the floor's sigma counted over every floor device and sized to about 0.8 mV.
     - The issue on the floor that never chooses the code, the upper clamp and the fault draw's survivors. Its sign-off over the 40 samples must print no raised die, and the shape page gives VGB at no input less V_low at each corner's chosen code. ``test:floor_mismatch_sigma`` and ``spec:tracking_error_mc/schematic`` stay listed until then.
   * - K2
     - The knee line predicts the code from node A at no input and from a_low, and neither sees capacitance at the detector's gate. With 15 fF added at DETECTOR_GATE at ff the deck ran code 0 alone and read 31.8 mV, where code 1 reads 27.5 mV.
     - high
     - The deck reads the detector under carrier in a short hold at the die's own a_low at two codes, and runs the code whose reading places the knee at a_low.
     - The issue on one staircase a run at a code predicted under carrier. The deck now probes two codes at a_low and predicts the code from node A under carrier, and ``tests/test_prediction.py`` runs its rule in ngspice on readings of its own. In the 15 fF case at ff of 2026-12-23, on the benches page, the deck predicted code 0.46, ran codes 0 and 1 and chose code 1 at 27.4 mV, where code 0 read 31.8 mV. The capacitor moved the prediction by only 0.36 of a code, so the choice rested on the midpoint rule, and ``test:prediction_gate_capacitance`` lists that. At tt, ss and ff the deck chose the best code of the characterisation's sweep at all eight codes, so the prediction lost nothing there.
   * - K3
     - The knee line's bracket runs two staircases in nearly every tracking run, and pinned to 2 cores a fresh clone's CI took 3,841 s, over the specification's 60 minutes on the schematic alone.
     - high
     - One staircase a run at the predicted code, and a second only where the die lies within a quarter of a code of the midpoint between two codes.
     - The same issue. The deck runs one staircase where its prediction is clear, and ``tests/test_prediction.py`` covers the rule, a hold that does not settle and garbled readings. Pinned to 2 cores, a fresh clone's CI of 2026-12-24 took 6232 s, with a second staircase in 22 of the 43 tracking runs, 16 of them for a predicted code below V_low at no input (finding K1), so the CI still misses 60 minutes and ``test:signoff_time`` stays listed. ``inura converge --staircase`` of the same day tried looser trtol and larger steps against the long-hold reference, and no candidate kept the peak stress within the convergence rule's 5 mV, so the settings did not move (timing page, ``test:stress_peak_step``). The midpoint rule that this fix brought ran two staircases in 36 of the 43 runs on the sizes of the SciPy search (finding L1), and the issue on one staircase by its own evidence replaced it. Its first code is the knee code plus the code sweep's offset to the best code, and a second staircase runs only on the first staircase's evidence. ``tests/test_neighbours.py`` runs that rule in ngspice and in ``inura.trim`` on the same cases, and the fresh-clone CI of 2026-12-25 pinned to 2 cores took 5254 s with 24 runs on two staircases, so ``test:signoff_time`` and ``test:second_staircase_budget`` stay listed.
   * - K4
     - The M2 headroom line allows 1 uA at the top level, which leaves VGB up to 60 mV under the upper clamp. At ff, code 0, M2 carries 0.55 uA and the line holds, yet VGB reads 0.7256 V at the top level against V_high of 0.7514 V, and that sets ff's 27.4 mV.
     - medium
     - The line is stated on what it protects: at the power where the target meets V_high, VGB lies within 3 mV of V_high at each corner's chosen code.
     - The issue on the floor and the upper clamp. ``inura characterise`` will state the line that way, and the shape page gives VGB at the V_high meeting at tt, ss and ff.

The same review drew 8 faults at random at tt (seed 20261224). Five failed a row and three survived: RCOPY shorted (tracking error 29.5 mV, every row met), XMT2D doubled in width (no figure moves, since tt chooses code 2) and CA opened (tracking error 26.5 mV, residue met). The issue on the floor and the upper clamp runs each at tt, ss and ff.

It also drew 30 changes to the measurement code at random (seed 20261224), and 9 survived. Three are equivalent to the code they change. Five change only a figure inside an error message: the V_i movement in ``inura/fit.py``, by its scale and by its absolute value, the table's span in ``inura/equations.py``, the depth below V_low in ``inura/shape.py`` and the current of the knee message in ``inura/headroom.py``. Each now has a case that reads the figure out of the message against a hand figure, in ``tests/test_fit.py``, ``tests/test_equations.py``, ``tests/test_shape.py`` and ``tests/test_headroom.py``. The last changed the scale 1.0 of the square law's starts in ``inura/shape.py`` without moving a bound. Every start beyond one a shape gave the same bound within 1 uV on the plan's figures and the present ones, so each shape now keeps one start, and ``tests/test_shape.py`` compares its bound with that of the former starts at tt, ss and ff. The mutation draw was not run again on the changed code.

Review of the sized block
-------------------------

The design review's section Review of the sized block records findings L1 and L2, from reading the run folders of the sign-off on the sizes of the SciPy search, and M1 to M5, from the review of the plan's answer to them. The issue on one staircase by its own evidence repairs K3, L1, M1 and M2, and its rows name the tests and runs of that repair. The floor issue repairs L2, M3 and M5, and the sign-off time issue M4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - 36 of the 43 tracking runs ran two staircases, each because the prediction lay within a quarter of a code of a midpoint, at 324 s a run against 174 s with one.
     - high
     - The midpoint rule goes, and a second staircase runs only on the first staircase's own evidence.
     - ``benches/prediction.control`` no longer looks at the fraction of the predicted code, and ``benches/neighbours.control`` runs a second staircase only for a neighbour that the first staircase and the local steps predict better by more than 1 mV, or for the gain row. In the fresh-clone CI of 2026-12-25 pinned to 2 cores, 24 of the 43 tracking runs ran a second staircase, 15 for the gain row and 9 for a neighbour predicted better, each of which chose it, against 36 before, and a run took 135 s with one staircase and 263 s with two (timing page). The plan's budget of one run in seven is missed, and ``test:second_staircase_budget`` lists it with the floor as the cause of the 15.
   * - L2
     - ff chooses code 0, so an ff die whose mismatch asks for a lower code can't be trimmed, and the samples, all at tt, never show it.
     - medium
     - The range holds 3 sigma of room at both ends of the corners' codes.
     - The floor issue, with the table of each corner's code against 3 sigma of the code's spread. ff still chooses code 0 here, and with the doubled detector its first code is predicted at -1.70 and clipped to 0.
   * - M1
     - The first code places the knee at a_low, but the best code also depends on the error at the V_high meeting. At tt a die run first at code 2 reads 26.9 mV at a_low and -20.4 mV at the V_high meeting, and code 1 is better.
     - high
     - The first code is the knee code plus a per-corner offset to the best code, fitted within 0.15 of a code, and tt's best code lies within 0.2 of an integer.
     - ``inura characterise`` of 2026-12-25 finds the knee codes 3.37, 4.81 and 1.98 at tt, ss and ff by the clamp's injection at a_low, and offsets of -2.32, -0.84 and -2.01 to the best codes 1, 4 and 0, and fails where the first code lands more than 0.15 of a code from the best one (``tests/test_knee.py``). The tracking runs of the same day put the first code at 1.05, 4.03 and 0.05. ``tests/test_neighbours.py`` runs the review's tt die, first at code 2, in ngspice and in ``inura.trim``, and both run code 1 too, predicted 2.6 mV better. tt's best code is code 1 by the sweep, since code 0 lies below V_low there, so the floor issue's window decides how near an integer it stays.
   * - M2
     - Steps of VGB per code are not constant. At the V_low meeting they read 5.2, 5.1 and 5.7 mV, then 11.4 and 11.7 mV from code 3 up, and a mismatch draw's step from code 3 to 4 at a_low reads 8.0 against 11.4 mV.
     - medium
     - Local steps between the two codes in question at each power, from the code sweep, and the threshold set from the prediction's measured error over the samples.
     - ``benches/code_sweep.control`` carries VGB of every code at every held power of the sweep, and the characterisation page gives the steps at the meeting powers, 5.18, 5.15, 5.87, then 11.71 and 11.65 mV at tt's V_low meeting. ``inura calibrate neighbours`` of 2026-12-25 (benches page) predicts code 4 from code 3 at tt within 0.02 mV on the nominal die and 4.05 mV off on the draw of seed 3. ``tests/test_neighbours.py`` keeps both cases, and the draw's fails, so ``test:prediction_step_mismatch`` lists it until the calibration study sets the threshold.
   * - M3
     - One code lowers the floor by 2.7 to 4.0 mV while VGB rises only 0.8 to 2.9 mV from no input to the lowest level, so a die chosen one code lower may fail the gain row, and no rule runs the code above.
     - high
     - The floor window's lower edge at V_low + (floor step - rise to the lowest level) + 3 sigma, and the code above as a second candidate where the first code's lowest level lies below V_low.
     - The second candidate is built, at the first code above whose lowest level the local steps predict at or above V_low. ``tests/test_neighbours.py`` runs a first code 0.5 mV under V_low whose code above reads 5 mV worse, which runs both and is chosen for the gain row, first codes 1 uV on either side of V_low, a climb of two codes and one to code 7, in ngspice and in ``inura.trim``. ``inura calibrate neighbours`` of 2026-12-25 forced ss to code 3, which ran code 4 for the gain row and ended there at 28.96 mV. A first sign-off of the rule, when it still ran only the code above, left sample 25 at 1.013 dB of gain deviation, since its V_low lay 6.6 mV above the nominal die's and codes 1 and 2 both fell under it. Run again from that sign-off's deck with the climb, sample 25 ran code 3 for the gain row and held it at 0.989 dB and 25.24 mV. The window is the floor issue's.
   * - M4
     - The plan's 35 min counted one staircase in every run, while a run of 174 s holds 150 s of staircase, so the whole CI on the schematic comes near 55 min on 2 cores with lever 2.
     - high
     - The schematic row becomes 22 min for the whole CI, lever 1 must undo the rate's doubling, and the stress hold is a few carrier periods.
     - The sign-off time issue. The fresh-clone CI of 2026-12-25 pinned to 2 cores took 5254 s, with 4517 s for the spec check and 673 s for the faults, and ``test:signoff_time`` lists the miss of the specification's 60 min and of the plan's 22 min (timing page).
   * - M5
     - signoff accepts out_of_reach only on spec rows, and a release allows nothing open, so three recorded attempts do not free a fault that the block takes up.
     - medium
     - The fault is caught by design or stays pending, and the first attempt places ff as low as 3 sigma of room allows.
     - The floor issue. With the rule of this issue the doubled detector reads 23.6, 34.5 and 37.2 mV at tt, ss and ff (sign-off's fault run in the fresh-clone CI of 9880385 on 2026-12-25, and the same figures by hand on the fault's netlist), so it still fails the tracking row at ss, where code 1 lies below V_low and the code above runs for the gain row, and at ff, where its first code is clipped at code 0.
