Design review
=============

This table keeps the findings of the plan's design review (Inura architecture, design review of the first plan), of the second review of the plan, and of the review of the simulation-cost change, one row each. Each row names the test or run that covers the finding, or the open item in ``signoff/pending`` that will. The starting-sizes runs are ``inura run doc/starting_sizes.sp``, ``inura run doc/starting_vlow.sp``, ``inura run doc/hold_check.sp`` and ``inura run doc/gate_pole.sp`` on the schematic at tt, described in the starting-sizes page. The tolerance runs, ``make converge``, ``make solvers`` and ``make rate`` are described in the timing page. Every run named here used the shared settings of ``signoff/simulation.toml`` (reltol 3e-5, KLU, a step of one 32nd of the carrier period) unless its row says otherwise.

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
     - The starting-sizes run shows VGB rising at every level and 6 dB above the top at tt, from 0.566 to 0.769 V and then 0.794 V. The staircase at tt, ss and ff is open under ``spec:tracking_error`` until the tracking bench exists.
   * - R2
     - A pair of W 2 um, L 0.5 um with a DC gain near 7 gives a sigma of VGB near 42 mV, which eight 15 mV codes can't cover, and no code qualifying had no rule.
     - high
     - A mismatch budget (sigma of VGB at most 14 mV, unit gate area at least 8 um2, span of 7 LSB + 30 mV) and a fallback when no code qualifies.
     - The starting sizes use 16 um2 units, two for each device, and the starting-sizes run gives a DC gain of 6.3, so the hand figure for sigma is 6.1 mV. The 40-sample runs are open under ``spec:trim_step_mc`` and ``spec:tracking_error_mc``.
   * - R3
     - The VDD current is 181 uA at tt and 211 uA at ff with no input, over the 200 uA row before the top level adds more.
     - high
     - A few-uA detector, a ratioed reference in unit fingers, R2 and R3 of 60 kohm or more, and a 150 uA design target at ff, top level, code 7.
     - The starting-sizes run gives 31.8 uA at no input and 42.1 uA 6 dB above the top at tt. The row at ff and the hand calculation of the branch currents are open under ``spec:bias_current``.
   * - R4
     - With Z_opt of 200 ohm, the drain crest of MD reaches 2.06 V at tt and 2.25 V at ff against the kit's 1.5 V, and no row saw it.
     - high
     - Z_opt chosen so that VDD + I_D Z_opt is at most 1.45 V at ff, and the row device_stress on the peak voltages of MD.
     - The starting-sizes run with 11 ohm gives a drain peak of 1.385 V at the top level at tt. The row at three corners and its comparison with VDD + I_D Z_opt are open under ``spec:device_stress`` and ``step:characterisation``.
   * - R5
     - Opening CF1 moves the residue at VGB only from 1.94 to 2.49 mV, because the carrier reaches VGB through RG and CD holds it down, so a CF1 fault could not be caught.
     - high
     - The residue fault opens CD, and opening CF1 stays a further LVS fault.
     - The run with CD removed and the fault itself are open under ``spec:residue`` and ``fault:filter_capacitor_open_residue``.
   * - R6
     - Predicting each code's curve as a shifted code-4 curve picks code 4 (35 mV, failing) on a die where code 5 gives 24 mV.
     - medium
     - Candidates from the no-input operating points, a staircase for each, and a choice from the measured curves.
     - The unit test on that synthetic die comes with the post script, and is open under ``spec:tracking_error`` and ``step:calibration``.
   * - R7
     - Settling on raw VGB fails on ripple alone, and settling against the end of a 6 us window passes a 1.5 us tail that settles at 5.87 us.
     - medium
     - Settling on cycle-averaged VGB, the final value from the last 20 cycles, and no value where the average still drifts by more than 0.3 mV over the last 0.3 us.
     - The unit tests on synthetic waveforms come with the post script, and are open under ``spec:settling``.
   * - R8
     - The upper clamp sits 20 to 25 mV above (VDD + V_i)/2 at every corner, and no code moves it.
     - high
     - MT sized so that V_T equals the stage's V_i at tt, and a tracking budget that counts one whole trim step.
     - Open under ``step:characterisation``. At the shared tolerance, the starting-sizes run reads VGB 6 dB above the top as 0.794 V at tt, the clamp (1.2 V + V_T)/2 of 0.793 V with node T at 0.387 V, which is 11 mV above V_high of 0.782 V. This is the offset of this finding. The 0.824 V of the first run was the tolerance error of C2, not a lift above the clamp.
   * - R9
     - At the plan's first limits the spec check alone takes 25 to 35 min on 2 cores, and passes 45 min once the extracted block is 1.1 to 1.25 times slower than the schematic.
     - high
     - One tracking bench that carries the settling steps, 0.3 us holds, and a budget of runs times simulated time times the measured rate of the extracted block.
     - The first rate run measured the extracted driver of 128 fingers at 123.8 s per simulated us. With 18 fingers, reltol 3e-5, KLU and 32 steps a period, the rate run measures the extracted driver at 20.8 s and the block with extracted leaf cells at 51.1 s per simulated us. By the plan's arithmetic a whole sign-off takes 106 min on 2 cores with two staircases in every tracking run and 53 min with one, against 40 min, so the finding stays open under ``test:signoff_time``. The timed sign-off of the tracking bench is open under ``spec:tracking_error``.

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
     - Not built yet. The post script comes with the tracking bench, and the case is open under ``test:review_tracking_between_levels``.
   * - 2
     - Each filter pole meets 60 ns, but three such poles in cascade leave 12% of a step after 0.3 us, so an unsettled level can read a passing error.
     - tracking_error_mv gets no value when cycle-averaged VGB moves more than 0.5 mV over the last 60 ns of any hold, and the pole limit comes from the step response of the whole cascade.
     - The hold-check run holds levels 7, 8 and 9 for 0.3 us at tt. VGB ends 12.6, 21.6 and 25.3 mV short of its 1 us values and still moves 3.2 to 6.3 mV over the last 60 ns, so the case holds for the starting sizes. It is open under ``test:review_unsettled_levels``, together with C1.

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
     - Open under ``test:review_unsettled_levels``. The hold-check run still shows 3.2 to 6.3 mV of movement over the last 60 ns of 0.3 us holds at tt.
   * - C2
     - At ngspice's default tolerance the drain current and the gate DC of MD grow with the number of steps a period, so no step could be trusted.
     - high
     - Find the cause, then choose the tolerance and the step together against reltol 1e-5 at 64 steps a period at each corner, in one place that every simulation reads.
     - ``inura run doc/tolerance_driver.sp`` puts the gate DC 4.6, 20.2 and 80.4 mV above VGB at 16, 32 and 64 steps a period at reltol 1e-3, and 0.35 to 0.67 mV at 1e-5. ``inura run doc/tolerance_block.sp`` lifts VGB by 10.1 mV at the top level and 19.6 mV 6 dB above it. ``make converge`` picks reltol 3e-5 at 32 steps a period, which agrees at tt, ss and ff, and ``make solvers`` adds KLU. ``signoff/simulation.toml`` holds the choice, and the tests check that decks run with it.
   * - C3
     - The finger count of MD rested on an assumed gate capacitance and sheet resistance, and no simulation showed the gate resistance.
     - medium
     - C_gg and the sheet resistance from the kit, and one check against the kit's RF mode.
     - ``inura run doc/gate_pole.sp`` gives C_gg of 1.69 pF at 18 fingers. With 3 ohm per square and both ends contacted, 18 fingers put the pole at 12.4 GHz by hand, and the RF mode's finger term agrees with the hand figure within 0.02 ohm from 16 to 32 fingers. The RF mode also adds a fixed 40 ohm for each model instance, which the starting-sizes page describes. drc, lvs and pex pass on the driver of 18 fingers with its gate contacted at both ends.
