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
     - Q2 at two emitters moves the peak to about 48 GHz, and an emitter line in stage 1 replaces its resistive shunt feedback. K is 1.24 at that crossing on the extracted core, after the damping that the skin-effect windings called for (next table).
     - sp ``k_min`` and ``delta_max`` at fast_cold_wcs and at every other corner.
   * - S21 spans 11.1 to 21.9 dB over the corners, and the gain at typical and fast comes from feedback through Cbc near the edge of stability.
     - high
     - Partly fixed. With the degenerated stage 1 the smallest K over all seven corners rose from 0.65 to 1.24, and the spread fell to 8.3 dB. The rest is the device itself: its maximum stable gain at 60 GHz spans about 6.4 dB over two stages between slow_hot and fast_cold at one current density. The 6 dB aim is not met (design notes, RF chain).
     - sp ``s21_db`` and ``k_min`` at all seven corners.
   * - Winding resistance raised by the DC coefficient of aluminium (0.4 % per K), although at 60 GHz the current flows in a skin about 0.35 um deep, so the resistance goes as the square root of resistivity.
     - medium
     - The coefficient is 0.2 % per K, derived in doc/transformers.rst, and both models are refitted. The 27 C figures are unchanged.
     - The insertion-loss tests at 27 C, and the 0, 27 and 85 C table in doc/transformers.rst.
   * - Slow transistors with bcs passives, 1.08 V, 0 C: calibration ends at code 1, because the unit current follows the rppd sheet resistance. With a -3 sigma Qb to Qr ratio the code runs off the bottom at typ and fast_cold, and cal_done still rises. The range table came from a deck outside the repository.
     - high
     - The DAC now has 16 always-on units of 36u, so it spans 16 to 47.5 units (2.97 to 1), and every corner keeps at least 1.7 codes at each end at the 3-sigma points of the ratio. The range table is the committed bench dac_range. cal_sar raises ``range_end`` when the search ends at code 0 or 31 with the replica still on the wrong side.
     - dac_range rows ``dac_range_low``, ``dac_range_high`` and ``dac_half_lsb`` at every corner, calsim row ``cal_range_end``, and the range-end cases of the cal_sar testbench.
   * - The stages carry about 10 % more current per emitter than the replica, and nothing prints it.
     - low
     - Printed by sp at every corner (``stage_ratio``). No fix at the cause: about 7 of the 10 % comes from self-heating, because the replica's collector is held 0.42 V below the stages' at the decision voltage, and moving that voltage changes the comparator's sensing. The isolation resistor of stage 2 now matches its two emitters.
     - sp ``stage_ratio`` and the stage-to-replica table in the design notes.
   * - scikit-rf reads a Touchstone file whose frequency column does not increase as one point, with a warning that was silenced, so the insertion-loss call failed with a misleading band message.
     - low
     - python/insertion_loss.py rejects such a file by name.
     - tests/test_insertion_loss.py, cases il_decreasing and il_repeated.

Review of the changed plan
--------------------------

The degenerated stage 1, Q2 at two emitters and the wider DAC range changed the architecture, so the changed plan was reviewed as the first one was. The review had only the requirement and the changed plan, and worked its cases by hand and in small ngspice decks of its own on the kit's models (a rough two-stage deck that reproduced the plan's K, S21 and abs(delta) at fast_cold_wcs within a few percent). Its cases that showed no fault: the emitter line stays inductive to its quarter wave at about 520 GHz, the unsimulated strap inductance of 2 to 3 pH raises K, the input resistance at the Q1 base is negative only from about 20 to 30 GHz where K stays above 4, the hotter windings cost about 0.2 dB per transformer, the LSB, DNL and sensing add up to at most 3.1 % at the bottom of the range, the mirror and replica have headroom at slow_cold, and the calibration takes fewer than 40 cycles. The local reference's start-up and the SAR logic were not worked, because the plan gave no topology for them.

.. list-table::
   :header-rows: 1
   :widths: 32 8 36 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The winding resistance of the transformer models is fixed at its 60 GHz value, but under skin effect it falls as sqrt(f) below 60 GHz. K is smallest near 44 GHz, at the low peak of the flipped interstage, and the review's deck gave K 0.81 there at fast_cold_wcs with R scaled as sqrt(f).
     - high
     - Each winding is now a DC resistor and four R-L sections, so R follows sqrt(f) from 1 to 120 GHz within 0.6 %, and the 60 GHz figures stay exact. The models alone took K at fast_cold_wcs to 0.72. The stage-2 collector damper went to 2.5 um of rppd behind a 6 um MIM, which brought K back to 1.24 at a cost of about 1 dB of S21 at slow_hot. Note that the non-flipped model cannot hold k 0.91 and Q 5.7 with a passive skin-effect ladder and a small coupling capacitance, so its fit puts 62 fF between the windings, which is doubtful away from 60 GHz (doc/transformers.rst).
     - sp ``k_min`` at all seven corners.
   * - Q1 and Q2 are single instances outside the calibration. With the kit's 10 % area sigma a stage can run 30 % below the replica's current density at 3 sigma, which in the review's deck took K at fast_cold_wcs to 0.98 and cost 1.5 dB of S21 at slow_hot. Only calsim had a mismatch run.
     - medium
     - Not fixed. Two rows of our own now run sp over 20 mismatch samples, and both fail: K down to 0.757 at fast_cold_wcs and S21 down to 9.11 dB at slow_hot. Q1 and Q2 split into Nx=1 instances did not help (worst K 0.78 to 0.80), and the extraction merges parallel instances anyway. Nor did a stronger stage-2 feedback (worst K 0.888) or base-feed resistors five times longer (worst K 0.766, S21 9.09 dB), because the base current is too small for its drop to hold the stage current. Damping for K and gain at slow_hot pull against each other while the stage currents are uncalibrated, so the fix belongs to the bias architecture. Both rows stand in signoff/pending.
     - sp rows ``rollett_k_mismatch`` (fast_cold_wcs) and ``s21_mismatch`` (slow_hot), 20 samples each.
   * - The Qb to Qr ratio of two summed areas is skewed, so its 3-sigma points are 0.737 and 1.358, not 0.7 and 1.3. At 1.358 slow_hot kept only 0.74 codes at the top.
     - medium
     - dac_range imposes the true quantiles, computed in closed form and held to a fixed-seed draw by a test. The DAC went to 16 always-on units, which leaves at least 1.7 codes at every end and corner.
     - dac_range rows at all seven corners, tests/test_dac_range.py.
   * - The DAC unit runs with about 137 mV across it at slow_cold and delivers 16 % less than a reference branch at a higher drain voltage, which by hand would leave the range short at the top.
     - medium
     - No change to the circuit. The range bench measures the needed code with the transistor DAC at its real output voltage and the real mirror, so the unit's drain-voltage dependence is in its table. At slow_cold the 1.358 ratio needs code 28.9, with 2.1 codes to spare.
     - dac_range at slow_cold and slow_hot.
   * - range_end rose at every final code of 0 or 31, so a part whose need lay within the half unit of an end failed, and the flag's reset was not defined.
     - medium
     - One more comparison with the half unit on sets the flag only if the replica is still on the wrong side (30 cycles in all). The flag resets with the code.
     - The cal_sar testbench (legitimate and real ends, reset in the middle of a search after a flagged run), calsim row ``cal_range_end``.
   * - CI time rests on parallel runs that the plan did not state.
     - low
     - Measured: the whole CI run, with every bench at seven corners, 20 calsim samples and 40 sp samples, the layout, its checks and both faults, took 8 min on 8 cores. signoff runs the benches in parallel, and the spec check of quolna.toml took 448 s of it.
     - The CI run's log.

Review of the logic and the model
---------------------------------

cal_start, the code override, the readback and the real-number model were reviewed in the same way. The review had the requirement, the plan, rtl/cal_sar.sv, the README's port table, the model with its document and the sign-off configuration, and formed its cases before it read the benches. It ran its own Icarus testbenches on cal_sar and on the model, OpenSTA queries on the routed flow result, the model bench at all seven corners, both planted faults on the model and the logic, and transistor runs of the amplifier at seven reference currents and of its compression at typ. It found no fault in the sequencer's cases (cal_start and override at each of 31 state and timer positions, reset in a search, a cal_start held through a clean reset), in the clock gate's logic, in the chain-matrix and Friis arithmetic (15.136 dB and 5.31 dB by hand at typ, as the model) or in the CI time (about 6.3 CPU minutes for the logic bench, the flow, the model bench at seven corners and both new faults). It did not check the comparator's kickback on cs, the DAC's settling after a restart from a high code, gate-level simulation, or the model away from 60 GHz.

.. list-table::
   :header-rows: 1
   :widths: 32 8 36 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - model_agreement compares the model with the transistors only at the calibrated code, which lies between the two currents that the stage admittances are taken at, so no honest slip in a block can fail it. Away from that point the model reads high: at typ and the same code, +0.70 dB at a 1.0 mA reference, +0.57 dB at 1.2 mA, +0.16 dB at 1.5 mA, +0.25 dB at 3.0 mA and +0.31 dB at 3.6 mA, while make model records calibrations from 1.0 to 3.6 mA.
     - medium
     - The planted circuit fault is aimed at a row of our own on the model (model_s21), which it fails. The drift away from the fitted currents is now given with these figures in the model's limits (doc/model.rst). A second comparison point on transistors is left to later work.
     - model bench at seven corners, fault missing_emitter.
   * - The model leaves out stage-1 compression. A transient of the whole amplifier on transistors at typ gave an input 1 dB point near -20.3 dBm against the model's -19.85 dBm, so the stretch row reads met on the model at typ though the transistors miss it.
     - low
     - Not fixed, since the row is a stretch row and gates nothing. The figure and its cause stand in signoff/pending beside the fast-corner misses.
     - model bench ``ip1db_dbm``.
   * - override_code and override_half went to the DAC on every cycle with no synchroniser. Bits that change 0.2 ns either side of a clock edge turned 01111 into 10000 through 11111 for one cycle, 30 % more bias for 20 ns.
     - low
     - The forced code is now taken once, on the first cycle that the synchronised override is high, and a code that changes under override is ignored. The README says to set it before override.
     - logic bench (a forced code changed under override), tests/rtl.
   * - cal_start's synchroniser was cleared low by the raw reset, so a release that met it one edge later than the reset synchroniser took a cal_start held high as a new request (cal_done at 32 cycles).
     - low
     - start_sync now resets high along with start_seen, so only a low then high level counts as a request.
     - logic bench and tests/rtl hold cal_start high through a clean release. The late release itself is not simulated, since it needs a recovery violation.
   * - A cal_start pulse shorter than a clock period can fall between two edges and be lost.
     - low
     - The README now asks for at least two clock cycles at each level of cal_start and override.
     - README port notes.
   * - status reads 0000, neither busy nor done, for two cycles after the release of rst_n.
     - low
     - Documented in the README. busy follows the synchronised reset on purpose, so that every output is cleared while rst_n is low.
     - logic reset test.
   * - range_end was described as a reference beyond code 0 or 31, but the last comparison is taken with the half unit on, so it flags a reference just above code 0 and misses one less than half a step above code 31.
     - low
     - The README now describes the flag by its comparison (below code 0 plus the half unit, or above code 31 plus the half unit).
     - logic bench (references half a step beyond each end).
   * - The comparator clock is made by a latch and a separate gate, and OpenSTA infers no gating check on that gate, so its freedom from glitches rests on the routed skew. The margin read from the routed arrival times is about 0.3 ns at the fast corner.
     - low
     - Not fixed. The kit's integrated clock gates (sg13g2_lgcp_1, sg13g2_slgcp_1) are on the stock platform's list of cells not to use, so the gate stays as it is and the margin is recorded here.
     - none yet.
   * - doc/model.rst gave 1.0 mV as -40 dBm (it is -50 dBm), and its port table and example left out the six logic ports.
     - low
     - Both corrected.
     - doc/model.rst.
   * - With an unknown code (no clock edge or no reset) the model still gave the gain of code 0, which hides a dead bias in a chip-level run.
     - low
     - rf_out_amp is now 0 while code or half is unknown.
     - an Icarus run of the model before its first clock edge.

Second review of the landed design
----------------------------------

Once every row of the specification was met, the landed design was read again for what it would do in a product: across the band rather than at 60 GHz, over mismatch as well as corners, and with the model's compression held to the transistors. Its seven findings:

.. list-table::
   :header-rows: 1
   :widths: 32 8 36 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - S21 peaks at 47.5 to 49 GHz at every corner and falls 2.2 to 2.3 dB from 57 to 64 GHz. At slow_hot it is 9.46 dB at 64 GHz, below 10 dB in the band whose S11 the specification judges, and NF has 0.12 dB of margin.
     - high
     - rf_in and rf_out AC-coupled through series MIMs (K does not see a lossless port network), Q1 at three emitters, a 112 um emitter line. The smallest S21 in the band is now above 10 dB at every corner and NF has about 0.5 dB of margin. The peak could not be moved into the band, so the ripple stays above 2 dB, with its attempts in signoff/pending. The 12 dB aim at 60 GHz is missed at slow_hot.
     - sp rows s21_band and s21_ripple at every corner, and s21 and nf.
   * - Over 100 samples of sp, S21 at slow_hot falls below 10 dB in 13, NF passes 7 dB in 14, and K at fast_cold_wcs falls below 1 in 22. K fails once stage 2 runs about 10 % high.
     - high
     - Measured first: about 86 % of stage 2's effect on K and most of the NF spread come from the device's own area (capacitance and resistance), not its current (make area_split). So the margin came from the RF chain (K 1.24 to 1.72 at fast_cold_wcs) rather than a bias change. Over 100 samples of the new chain (on 2d862be, before the DAC change and the rf_in bleed) S21 and K hold in every sample and NF fails one (7.04 dB). S11 at fast_cold_wcs passes -7 dB in 3 of 100, which no row judges.
     - rows rollett_k_mismatch, s21_mismatch and the new nf_mismatch over 20 samples; the 100-sample records in the design notes.
   * - At slow_cold the MSB trial step takes the replica only from 0.997 to 1.911 mA (1.338 to 2.477 mA at slow_cold_bcs), because the DAC's output loses current as nb rises, and the start-up row, which judges the current at the output, would call a live reference dead once nb rose further.
     - medium
     - A regulated output stage holds the units' drains at the drain of the device they mirror, so the code-31 current loses 0.11 % at slow_cold and 0.29 % at slow_cold_bcs over 20 mV, against 5.04 % and 9.19 %. The start-up row judges the reference's own branch.
     - new row dac_compliance at slow_cold and slow_cold_bcs; startup; fault no_startup.
   * - The model compresses the output stage alone, and its input 1 dB point reads 0.5 dB above a transistor transient at typ, so the stretch row reads met on the model where the transistors miss it.
     - medium
     - The model compresses each stage with laws held to each stage's measured 1 dB point, and a transistor compression bench of the whole amplifier runs inside the model bench. The model now lies within 0.3 dB of the transistors. The stretch row stays missed at the fast, cold corners, with three recorded attempts in the design notes.
     - new row ip1db_agreement at typ, fast_cold and fast_cold_wcs; ip1db.
   * - The non-flipped transformer needs 62 fF of winding-to-winding capacitance to hold its 60 GHz figures, and K and abs(delta) are judged from 1 to 120 GHz on that model.
     - medium
     - Shown rather than refitted: with that element halved and doubled in both non-flipped transformers, K stays at 1.64 to 1.79 at its worst corner and abs(delta) does not move. Doubling it costs 0.6 dB of S21 at slow_hot.
     - scripts/ck_sensitivity.py on sp's decks at all seven corners (design notes, RF chain).
   * - The 6 to 10 um strap from the Q1 emitters to e1 (2 to 3 pH by hand) is in no simulation.
     - low
     - The line model now carries the strap, from the lengths that the layout script prints (2.25 pH with three emitters). It raised K by 0.23 on the landed chain.
     - sp at every corner through spice/emitter_line.spice.
   * - The datasheet says that the gain holds over process, supply and temperature, while S21 spans 10.8 to 19.0 dB over the seven corners.
     - low
     - The datasheet now says that the calibration holds the replica's current and quotes the S21 spread from its run.
     - make datasheet in CI.

Review of the second changed plan
---------------------------------

The regulated DAC output, the re-tuned RF chain and the AC-coupled ports changed the architecture, so the changed plan was reviewed as the first one was, by a reviewer with only the requirement and the changed plan. It rebuilt the DAC, its reference and both amplifiers from the plan's text as schematic decks on the kit's models (no wire loads) and ran them at the seven corners. It found no fault in the output amplifier's loop (50 to 80 degrees of phase margin over the corners and six codes, 5.7 dB of gain margin at fast_cold), the headroom of the pass device's gate (0.41 to 0.80 V), start-up at 1 us and 200 us ramps (no zero-current or railed state), the reference loop (at least 88 degrees), the 30-cycle sequence or the power (about 10.6 mW). It did not check the RF chain, the comparator or the logic.

.. list-table::
   :header-rows: 1
   :widths: 32 8 36 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - rst_n released 1 us after vdda passes 90 % is safe only for ramps under about 10 us. On a 200 us ramp the search runs at 0.977 V, where the DAC has lost 14 to 21 % of its current at the slow, cold corners, and the trim ends 10 to 27 % high once vdda settles.
     - high
     - The rule now asks for rst_n to be released at least 1 us after vdda has settled within 1 % of its final value (README and datasheet port tables), and cal_start restarts a calibration after a supply change.
     - calsim, which releases rst_n 1 us after a 100 ns ramp. A calibration at a low supply is outside the rule and not simulated.
   * - The dump amplifier's loop has about 30 degrees of phase margin at fast_cold, code 0, and a current step into dump rings back by 56 %.
     - medium
     - The sink became 80u/0.5u (it had also left the amplifier's pair in triode at 1.32 V, which stopped the model bench's operating points at the fast corners), and a 0.1 pF Miller capacitance across it gives 55 degrees or more (the review's decks with our sizes, code 0).
     - bias_step at every corner; a loop-gain bench inside the DAC's own configuration is pending.
   * - The reference's OTA has 4.4 dB of loop gain at slow_cold_bcs, where its input device runs in triode, so a supply droop of about 23 mV after calibration would use up the gap to the 5 % row.
     - low
     - Not fixed here. Nothing fails at 1.08 V, and the weakness is older than this change. It is written down for the DAC's layout work.
     - startup and calsim at slow_cold_bcs.
   * - rf_in has no DC path on chip once it is AC-coupled, so a chip netlist can leave it floating and pad charge lands on the MIM.
     - low
     - A 5 kohm rppd bleed from rf_in to vss, as at rf_out. It cost 0.04 dB of NF and 0.05 dB of S21 at slow_hot.
     - sp at every corner.
   * - The unit current is 1.8 % below six times MB's at slow_cold, because the output amplifier's pair runs in triode there.
     - low
     - None needed. The calibration trims it out, and dac_range measures the range on the transistors.
     - dac_range.
   * - The range figure leaves out MOS mismatch, which moves the unit current with a 3 % sigma through the amplifier's offset.
     - low
     - No range failure is shown when it is added to the area ratio (1.7 to 2.4 codes left at the top). The calibration's mismatch run draws MOS and HBT mismatch together.
     - calsim cal_error over 20 samples at slow_cold.

Third review of the landed design
---------------------------------

The landed design was read again on a chip's terms: its supply through a package, rf_in on a pad, the mismatch records on the final tree, and the commands and texts that a user of the IP meets first. The figures of its seven findings come from decks that copy sp's run folder and change one thing.

.. list-table::
   :header-rows: 1
   :widths: 32 8 36 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With 0.5 nH and 0.2 ohm in series with vdda at fast_cold_wcs, K falls from 1.72 to 0.93 at 47.3 GHz. The vdda ends of the T2 and T3 primaries carry each stage's 60 GHz current and have no decoupling, and the benches' supply is ideal.
     - high
     - Each primary has its own supply node with a 4 pF bypass MIM (its RF return), a damping leg of 8 pF behind 10 ohm of rppd, and a 5 ohm rppd feed from vdda that keeps the stages apart. The RF benches and calsim feed vdda through a package lead (0.2 ohm and the worst inductance of a 0.3 to 2 nH sweep). K at fast_cold_wcs is 1.66, 1.059 worst of 20 samples, and does not move over the sweep.
     - sp rows rollett_k, delta and rollett_k_mismatch with the lead in; ``make lead_sweep``; the sweep table in the design notes (Packaged supply).
   * - rf_in has no ESD path and no pad. Behind the series MIM only the 5 kohm bleed reaches ground, so 10 mA into rf_in lifts it to tens of volts, and no pad capacitance is in any figure.
     - high
     - A 36 fF pad estimate (60 um of TopMetal2 on TopMetal1 over a Metal1 shield, from the kit's extraction coefficients) and a shorted TopMetal2 stub, 10 um by 400 um, from the pad to vss. The stub resonates the pad near 60 GHz and carries an HBM zap, and it replaces the trim and the bleed. It costs about 0.4 dB of NF at slow_hot, which the series MIM (6.5 to 6.0 um, Q1's noise match) pays back in part, and the band minimum it took is paid by K margin (output series MIM 5.5 um, 4 pF bypasses, Q2's damper 4 um).
     - sp rows nf, nf_mismatch, s11, s21_band at every corner; the design notes (rf_in pad and its ESD path, Trading K for the band minimum).
   * - Over 100 samples at fast_cold_wcs K falls to 0.841 and S11 rises to -6.28 and -6.74 dB, and at slow_hot NF reaches 6.97 dB and S21 10.18 dB. No row judges S11 over mismatch.
     - high
     - A new row s11_mismatch (at most -7 dB over 20 samples at fast_cold_wcs). The supply feeds and the stub lifted K and S11 over mismatch. The 100-sample records on the final tree, failures included, are in the design notes.
     - rows s11_mismatch, rollett_k_mismatch, s21_mismatch and nf_mismatch; the 100-sample records.
   * - In a clean clone ``make typical`` exits 2 after sp, because signoff sim exits 1 on the pending s21_ripple row and the loop stops; ``make corners`` likewise. The README's set-up does not install requirements.txt.
     - high
     - scripts/sim_benches.sh runs every bench to its end, prints a line a bench with its missed rows, and exits 1 at the end. scripts/setup.sh installs the apt packages and requirements.txt for both ``make setup`` and .ci/run. The README names the rows that make ``make typical`` exit 1 and the run times.
     - ``make typical`` after ``make clean`` (nine benches, exit 1 on s21_ripple alone).
   * - model/quolna_model.sv's defaults come from the four-emitter chain, and with them the model gives 15.14 dB and 5.31 dB at typ against 15.76 and 4.86 dB on transistors.
     - high
     - ``make model`` writes the defaults from the typ run of the model bench into a generated section (scripts/model_defaults.py). The model bench also runs the model with its own defaults at typ, and the new row model_defaults holds them to the transistors within 0.5 dB.
     - row model_defaults at typ.
   * - Texts contradict the netlists. rf_in is said to have no DC path, the datasheet leaves out dac_compliance and prints an overshoot of 9.38e-07 %, the block diagram lacks the port networks, the notes give the mirror row as D B R R B B R R B D, Q1's Cpi as 50 fF and 0.76 dB of S21 margin, and the README says the series MIMs leave stability untouched. iref's power, accuracy, temperature shape and compliance are not given.
     - medium
     - Each text fixed at its source (scripts/datasheet.py for the datasheet, which prints near-zero figures as 0 and lists every bench). The datasheet and the README give iref's 2.4 mW at 1.2 V outside the power row, the S21 slope against its current, its assumed constant temperature shape with what PTAT and CTAT shapes would do, and the pin's swing from calsim.
     - ``make datasheet`` in CI; tests/test_datasheet.py; scripts/iref_sensitivity.py.
   * - tests/test_flow_figures.py copies the same reports to both corners, so a slow and fast swap passes. tests/test_sp_band.py passes a deck that crashed. tests/test_model_figures.py holds figures of an old run without saying that it is a regression test.
     - low
     - Each corner gets its own report and the test checks where each figure lands. The band test fails on a crashed or unfinished deck. The model figures test says that it is a regression test and names its run.
     - ``make test``.

Review of the third changed plan
--------------------------------

The package lead, the supply network at the primaries and the rf_in pad and stub changed the top level, so the changed plan was reviewed as the first one was, by a reviewer with only the requirement and the changed plan. It built small decks on the kit's models (no core netlist, so it did not compute the whole amplifier's K, S11 or S21) and worked by hand. It found no fault in the stages' DC headroom at 1.08 V (collectors at 1.029 V or more, base-collector junctions reverse biased by 0.10 V or more), the damping of the lead (a peak of 6.2 ohm at 2.5 GHz for 0.3 nH and 19 ohm at 0.71 GHz for 2 nH, a Q of about 2), start-up through the lead (1.3203 V on chip against 1.3182 V settled on a 100 ns ramp at fast_cold, no overshoot on a 200 us ramp), an HBM zap from rf_in to vss of either polarity (1.22 A peak, at most 0.54 V on the pad and across the series MIM, 35 mV at Q1's base), or the noise of the stub (0.34 dB at Q 11 and 27 C, 0.44 dB at 85 C). It did not check mismatch, the calibration sequence, CDM or MIM breakdown.

.. list-table::
   :header-rows: 1
   :widths: 32 8 36 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 2 kV HBM zap from rf_in to the vdda pin with vss floating: the stub takes the current to vss, and only the 24 pF of MIM and small junctions join vss to vdda. At -2 kV Q1's Vce passes 1.6 V after 0.5 ns and vdda to vss reaches 21.5 V at 2 ns; a zap on vdda against vss takes the same path.
     - high
     - The macro has no supply clamp, and a chip's vdda pad normally carries one. The README and datasheet now require vdda to come from a supply pad with a vdda-to-vss clamp (the kit's sg13g2_IOPadVdd has one). The clamp's capacitance and leakage are not in any bench of ours.
     - The port tables. Not simulated here with a clamp.
   * - The 4 pF bypass is inductive at 60 GHz once its connection has more than about 1.8 pH, and neither the kit's MIM model nor a C-only extraction carries that inductance. With 5 to 20 pH the coupling between the two supply nodes rises from -24.8 dB to between -18.1 and -7.4 dB.
     - medium
     - An estimate of each bypass's strap and ground return (2 pH) is now in spice/quolna.spice and benches/core.sp. On sp's decks 5 pH would cost 0.12 dB of the band minimum at slow_hot and 10 pH 0.39 dB, so the placement at the winding's end is a layout rule for the top level. With 2 pH the band minimum at slow_hot is 10.03 dB and K over 20 samples at fast_cold_wcs 1.032.
     - sp at every corner and the mismatch rows; the design notes (Packaged supply).
   * - A 200 us supply ramp with the 50 MHz clock running rings the lead at each edge, about 87 time points a cycle against 50 without it, so a comparator alone would take about 4 minutes a corner.
     - medium
     - None needed in CI: calsim ramps vdda in 100 ns and releases rst_n after it settles, and the startup bench's ramps have no lead and no clock. A slow ramp with the lead stays out of CI.
     - calsim and startup run times in CI.
   * - A lumped 151 pH stub resonates the 36 fF pad at 68 GHz rather than near 60 GHz, and its own 35 fF and 50 degrees of length move the shunt susceptance at 60 GHz from -3.85 mS to +0.91 mS.
     - low
     - No fault in the design: the plan gave only the stub's inductance, while spice/pad_stub.spice is the line in six LC sections with its 35.6 fF, and the series MIM was sized against it.
     - sp's s11 and s11_mismatch rows.
