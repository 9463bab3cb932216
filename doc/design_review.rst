Design review
=============

The plan was reviewed before any circuit was drawn, by reading the requirement, the plan and the kit's model cards and by hand calculation. Nothing was simulated in that review. Each finding below changed the plan, and the last column names the run that now covers it. A later reading of the plan added the cases in the second table, and each of those was checked by the shortest simulation that shows it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 32 8 36 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The half unit on during the trials and off afterwards leaves the code 0.5 to 1.5 LSB low, 5.5% worst case, every error negative.
     - high
     - The half unit is off during the trials and switched on after the last decision, so the error is within half an LSB plus DNL. The error is printed as a magnitude.
     - calsim ``cal_error_pct`` over 20 samples at slow_cold; the cal_sar testbench checks the half-unit sequence.
   * - The replica is read near vdda but trimmed at 0.65 vdda. Self-heating makes the reading 3.4 to 5.3% high with a perfect trim.
     - high
     - After ``cal_done`` the testbench holds cs at the decision voltage through a meter and reads the replica there.
     - calsim ``cal_error_pct``.
   * - The DAC range leaves out the 10% area sigma of every npn13G2 instance, so samples at slow_cold peg at code 31 and end about 11% low.
     - high
     - Qb and Qr of two separate instances each, a temperature-compensated local reference, 36 always-on units (range 1.86 to 1, LSB at most 2.8%).
     - calsim ``cal_error_pct`` over 20 samples; the DAC range table in the design notes.
   * - A 1.5 to 2 us transient at sub-picosecond steps with about 120 PSP devices takes 12 to 67 minutes a run.
     - high
     - One PMOS per DAC bit, calibration at the step that its clock edges need, sub-picosecond steps only in a 3 ns burst after ``cal_done``.
     - Seconds per calsim run in the design notes, and CI's wall time.
   * - Switching 16 units at their gates dumps about 0.5 pC on the gate line, which recovers in 23 to 46 ns against one 20 ns cycle.
     - medium
     - Four cycles per bit (27 in all against 40) and a DAC switching scheme that settles within three.
     - bias_step ``overshoot_pct`` and ``settle_ns``; calsim ``cal_error_pct``.
   * - At one current density the two stages cannot both resonate at 60 GHz with their windings alone.
     - medium
     - Each winding is tuned by the device capacitance plus a kit MIM trim capacitor, with the target written beside the devices.
     - sp ``s21_db`` and ``s11_max_db`` at every corner.
   * - Budgets taken at 27 C: at 85 C the windings lose Q, the input transformer adds more noise and the stage MSG falls.
     - medium
     - Budgets rewritten at 85 C, D raised to 1 mA per emitter, gain at slow_hot named the main risk.
     - sp at slow_hot; the insertion-loss tests at 27 C.
   * - Calibration could finish before the local reference has started, driving the code to 31.
     - medium
     - rst_n is released at least 1 us after vdda passes 90% (calsim does exactly that), the startup row times settling to 0.5%, cal_sar holds off four cycles.
     - startup at both ramps; calsim at every corner.
   * - The startup testbench passed a reference stuck at zero current, because it was already within 2% of its own final value.
     - medium
     - The testbench prints a failing time when the current ends below 80% of its design value, and runs a fast and a slow ramp.
     - startup, and the planted fault that leaves out the start-up device.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 36 24

   * - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - A part calibrated at 0 C keeps its code at 85 C. If the local reference drifted by 1.3 to 1 between the two, the stages would run at 0.77 D and lose about 2.3 dB.
     - medium
     - The case does not occur in this design: the PTAT plus CTAT reference moves the needed code by one step between 0 and 85 C, and S21 with the other end's code differs by less than 0.1 dB at every corner. The case is kept as two rows of the project's own.
     - sp ``s21_frozen_db`` and ``k_frozen_min`` (rows s21_frozen and rollett_k_frozen) at every corner.
   * - The DAC range does not cover the code that a -3 sigma Qb to Qr area ratio needs.
     - medium
     - Confirmed at typ, slow_cold and fast_cold. At slow_cold, where the mismatch row is judged, code 0 ends 0.45% high, inside the error budget, but at typ and fast_cold it ends 12% and 29% high. Not fixed yet: the suggested four instances for Qb and Qr change the reference current and the power budget, and are left to the corner and mismatch work. Listed in signoff/pending.
     - The DAC range table in the design notes; calsim over 20 samples at slow_cold.
   * - Capacitance on the iref pin slows cs after a rejected trial, so a trial slightly below the reference can be dropped.
     - medium
     - The port table now allows at most 10 pF on iref, and calsim loads the pin with 10 pF. Four cycles a bit are enough: over 20 samples at slow_cold the error stays at or below 1.25%.
     - calsim ``cal_error_pct`` over 20 samples at slow_cold.

Review of the landed design
---------------------------

A review of the first circuit ran its benches at crossings of the specification's ranges that the locked corners leave out. The crossings are now corners of our own in signoff/quolna.toml (fast_hot_low, fast_cold_wcs and slow_cold_bcs), so every row runs there in CI.

.. list-table::
   :header-rows: 1
   :widths: 32 8 36 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Fast transistors with wcs passives, 1.32 V, 0 C: smallest K 0.65, abs(delta) 0.84, S11 -7.8 dB. Q2's input and Miller capacitance put the low peak of the flipped interstage near 39 GHz, where fast devices and high-resistance feedback regenerate.
     - high
     - Q2 at two emitters moves the peak to about 48 GHz, and an emitter line in stage 1 replaces its resistive shunt feedback. K is now 1.22 at that crossing on the extracted core.
     - sp ``k_min`` and ``delta_max`` at fast_cold_wcs and at every other corner.
   * - S21 spans 11.1 to 21.9 dB over the corners, and the gain at typical and fast comes from feedback through Cbc near the edge of stability.
     - high
     - Partly fixed. With the degenerated stage 1 the smallest K over all seven corners rose from 0.65 to 1.22, and the spread fell to about 8.5 dB. The rest is the device itself: its maximum stable gain at 60 GHz spans about 6.4 dB over two stages between slow_hot and fast_cold at one current density. The 6 dB aim is not met (design notes, RF chain).
     - sp ``s21_db`` and ``k_min`` at all seven corners.
   * - Winding resistance raised by the DC coefficient of aluminium (0.4 % per K), although at 60 GHz the current flows in a skin about 0.35 um deep, so the resistance goes as the square root of resistivity.
     - medium
     - The coefficient is 0.2 % per K, derived in doc/transformers.rst, and both models are refitted. The 27 C figures are unchanged.
     - The insertion-loss tests at 27 C, and the 0, 27 and 85 C table in doc/transformers.rst.
   * - Slow transistors with bcs passives, 1.08 V, 0 C: calibration ends at code 1, because the unit current follows the rppd sheet resistance. With a -3 sigma Qb to Qr ratio the code runs off the bottom at typ and fast_cold, and cal_done still rises. The range table came from a deck outside the repository.
     - high
     - The DAC now has 15 always-on units of 36u, so it spans 15 to 46 units (3.07 to 1), and every corner keeps at least 2.4 codes at each end at plus and minus 3 sigma. The range table is the committed bench dac_range. cal_sar raises ``range_end`` when the search ends at code 0 or 31.
     - dac_range rows ``dac_range_low``, ``dac_range_high`` and ``dac_half_lsb`` at every corner, calsim row ``cal_range_end``, and the range-end cases of the cal_sar testbench.
   * - The stages carry about 10 % more current per emitter than the replica, and nothing prints it.
     - low
     - Printed by sp at every corner (``stage_ratio``). No fix at the cause: about 7 of the 10 % comes from self-heating, because the replica's collector is held 0.42 V below the stages' at the decision voltage, and moving that voltage changes the comparator's sensing. The isolation resistor of stage 2 now matches its two emitters.
     - sp ``stage_ratio`` and the stage-to-replica table in the design notes.
   * - scikit-rf reads a Touchstone file whose frequency column does not increase as one point, with a warning that was silenced, so the insertion-loss call failed with a misleading band message.
     - low
     - python/insertion_loss.py rejects such a file by name.
     - tests/test_insertion_loss.py, cases il_decreasing and il_repeated.
