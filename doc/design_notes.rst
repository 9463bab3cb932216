Design notes
============

These notes keep the figures that the design rests on and each design failure met so far, with its cause and fix. Every figure names the run that made it. "Schematic" means the xschem netlists of the leaf cells with their estimated wire loads, since no layout is drawn yet. A run named ``signoff sim ... BENCH --corner C`` is ``signoff sim signoff/quolna.toml BENCH --corner C --samples 0`` on the committed tree.

Bias point
----------

All gain devices, the bias device Qb and the replica Qr run at one current density D of 1.0 mA per emitter. Q1 has four emitters (4 mA) and Q2 three (3 mA). Qb and Qr are each two separate npn13G2 instances with Nx=1, so the reference current is 2D = 2.0 mA. The bases are fed from one node through rppd resistors of 1 kohm divided by the emitter count (1 kohm for each Qb and Qr instance, 250 ohm for Q1, 333 ohm for Q2), so the base-current drops match. Each Qb and Qr instance has a base resistor of its own, because two instances on one base node are in parallel and Magic's extraction merges them into one device with Nx=2, which then draws a single area in mismatch. Q1 went from the planned two emitters to four during tuning (see the input match failure below).

RF chain
--------

From ``signoff sim ... sp --corner C``, schematic, at the code that the bench's own search finds with cs held at 0.65 vdda:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - S21 at 60 GHz (dB)
     - largest S11, 57 to 64 GHz (dB)
     - smallest K
     - largest abs(delta)
     - NF at 60 GHz (dB)
   * - typ
     - 9
     - 17.12
     - -10.54
     - 1.74
     - 0.60
     - 5.44
   * - slow_cold
     - 14
     - 15.62
     - -10.18
     - 1.44
     - 0.65
     - 5.46
   * - slow_hot
     - 15
     - 11.15
     - -12.46
     - 4.28
     - 0.42
     - 7.26
   * - fast_cold
     - 3
     - 21.55
     - -9.01
     - 1.07
     - 0.72
     - 4.42

The same bench repeats its search at the other end of the temperature range and measures at the corner with that code, as a part calibrated cold and used hot would run. With the code found at 85 C (at 0 C for slow_hot) the code moves by one step and S21 by less than 0.1 dB: 17.05 dB at typ, 15.67 dB at slow_cold, 11.10 dB at slow_hot and 21.47 dB at fast_cold, with K of 1.74, 1.44, 4.27 and 1.07. These are the rows s21_frozen and rollett_k_frozen.

Noise figure at slow_hot
------------------------

The noise figure at 60 GHz is 7.26 dB at slow_hot against at most 7 dB, and it stands in signoff/pending with that figure. At the other corners it is 4.4 to 5.5 dB. At slow_hot the device's minimum noise figure is about 2.8 dB at 1.0 mA per emitter (3.1 dB at 1.5 mA), the input transformer at 358 K adds about 2.4 dB, and stage 1 gives only about 6 dB of gain at 60 GHz there, so stage 2 adds about 0.6 dB. The optimum source impedance of Q1 has an inductive part that the T1 secondary cannot supply against Q1's own capacitance with the smallest base trim. The attempts, each with the chain tuned again at all four corners and measured in ngspice on the schematic netlist (a bench bias stand-in held each stage at its design current):

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - NF at slow_hot (dB)
     - what else it gave
   * - 1
     - Q1 at two emitters, trims only
     - 8.56
     - S21 8.97 dB at slow_hot, S11 about -5 dB at every corner, K 0.48 at fast_cold
   * - 2
     - Q1 at four emitters, trims only
     - 7.37
     - S11 -17 dB, but K -2.1 at fast_cold
   * - 3
     - Q1 at four emitters, Q2 at three, shunt feedback in both stages, trims at rf_in and rf_out (the committed design)
     - 7.29 (7.26 in sp)
     - every other row met at every corner
   * - 4
     - as 3 with 1.5 mA per emitter
     - 7.29
     - S21 12.3 dB at slow_hot, about 20 mW at typ
   * - 5
     - Q1 at six to eight emitters, Q2 at three
     - 7.31 (six emitters)
     - the c1 resonance falls to about 38 GHz, S21 10.9 dB at slow_hot
   * - 6
     - Q1 at six emitters, a series base rppd bypassed by a MIM in both stages, stage-1 feedback lightened
     - 7.22
     - S21 10.80 dB at slow_hot, K 1.16 at fast_cold

Attempt 6 was not taken: it gains 0.04 dB of noise figure for 0.35 dB of gain at slow_hot, where the whole-circuit gain has only about 0.5 dB of margin, and 2 mA of supply current. Dropping the stage-1 feedback alone brought the noise figure to about 6.8 dB in a model of the chain, but K fell below 1 from 29 to 42 GHz. What is left is a capacitance limit: more emitters in Q1 match the noise better but pull the interstage resonance further below the band. The kit has no inductor model to tune the Q1 base with.

Calibration
-----------

From the CI run of ``signoff run signoff/quolna.toml``, schematic, with 10 pF on the iref pin and the reference from the bench PMOS mirror:

.. list-table::
   :header-rows: 1

   * - corner
     - final code
     - cycles
     - power (mW)
     - whole-circuit gain at 60 GHz (dB)
     - replica error (%)
     - bench reference (mA)
   * - typ
     - 9
     - 27
     - 13.06
     - 17.02
     - 0.83
     - 2.001
   * - slow_cold
     - 14
     - 27
     - 11.20
     - 15.52
     - 0.76
     - 1.982
   * - slow_hot
     - 14
     - 27
     - 10.91
     - 11.00
     - 0.64
     - 1.979
   * - fast_cold
     - 3
     - 27
     - 15.27
     - 21.45
     - 0.59
     - 2.017

Over the 20 mismatch samples at slow_cold of the same run the replica error lies between 0.015% and 1.32% and the final code between 5 and 24.

One calsim run at typ takes 79 s of wall time and 52,411 time points on one ngspice thread (``signoff sim signoff/quolna.toml calsim --corner typ --samples 0``, nothing else running). The whole spec check of CI, 36 runs on eight cores, took 239 s. The calibration runs at a 100 ps maximum step. The burst comes last, from a repeated piecewise-linear period whose corners are breakpoints, so the step is about 0.5 ps there and nowhere else. The transient gain is then 0.1 dB below the S21 of sp at typ. At slow_hot it is 0.15 dB below, because the bench reference of 1.98 mA leaves the code one step below the one that sp finds with its 2.0 mA.

Start-up and the MSB step
-------------------------

From ``signoff sim ... startup --corner C`` and ``signoff sim ... bias_step --corner C``, schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - start-up, worst of 10 ns and 5 us ramps (ns)
     - MSB step overshoot (%)
     - settling to a quarter LSB (ns)
     - replica current before and after the step (mA)
   * - typ
     - 80
     - 1.02
     - 7.2
     - 1.608 and 2.296
   * - slow_cold
     - 571
     - 0.00
     - 14.8
     - 1.463 and 2.053
   * - slow_hot
     - 511
     - 0.02
     - 11.7
     - 1.425 and 2.021
   * - fast_cold
     - 140
     - 1.08
     - 5.6
     - 1.828 and 2.619

The slow ramp is 5 us rather than 10 us. The DAC current follows vdda while vdda still rises, because its bits have only 150 mV of headroom, so a linear 10 us ramp spends its last 1 us above 90% and the settling time then measures the ramp (1036 ns at slow_cold). The start-up row times the reference, not the supply.

DAC range
---------

The DAC has 16 always-on units of 36u/0.5u, binary bits of 1 to 16 units and a half unit, so it spans 16 to 47.5 units, a range of 2.97 to 1. The table gives the code, with the half unit off, at which Qr carries 2.0 mA with cs held at 0.65 vdda. It comes from ``signoff sim ... dac_range --corner C`` on the extracted core, which interpolates between the two codes that bracket 2.0 mA. The ratio is the summed area of the two Qb instances over that of the two Qr instances.

.. list-table::
   :header-rows: 1

   * - corner
     - code at ratio 0.737
     - code at ratio 1
     - code at ratio 1.358
     - half LSB (%)
   * - typ
     - 6.34
     - 14.03
     - 24.29
     - 2.15
   * - slow_cold
     - 9.11
     - 17.63
     - 28.93
     - 1.78
   * - slow_hot
     - 9.75
     - 18.20
     - 29.26
     - 1.81
   * - fast_cold
     - 3.46
     - 10.29
     - 19.49
     - 2.51
   * - fast_hot_low
     - 4.19
     - 11.21
     - 20.62
     - 2.36
   * - fast_cold_wcs
     - 7.97
     - 16.37
     - 27.66
     - 2.04
   * - slow_cold_bcs
     - 2.58
     - 8.93
     - 17.38
     - 2.35

The tightest ends are 1.74 codes at the top (slow_hot) and 2.58 codes at the bottom (slow_cold_bcs). Our rows ask for at least 1 code at each end and a half LSB of at most 3%.

The two ratios are the 0.135% and 99.865% points of the area ratio, not 1 - 3 sigma and 1 + 3 sigma. The kit draws the area of every npn13G2 instance as agauss(1, 0.1), whatever its Nx, so Qb's mean area A and Qr's mean area B are each normal with a sigma of 0.1/sqrt(2). A ratio of two such variables is skewed upward. Because B is negative with a probability below 1e-40, P(A/B <= r) equals P(A - rB <= 0), and A - rB is normal, so the quantile at z = -3 or +3 solves (r - 1)^2 = z^2 (sigma_A^2 + r^2 sigma_B^2). dac_range.py solves this for the instance counts that it finds in the netlist and writes the two ratios into the deck. For two instances each they are 0.7365 and 1.3577, and tests/test_dac_range.py holds the formula to a fixed-seed draw of two million samples.

With 15 always-on units the 1.358 ratio needed code 30.26 at slow_hot and left 0.74 codes at the top, so one unit moved into the always-on group. This costs one code at the bottom, where slow_cold_bcs went from 3.58 to 2.58 codes. The half LSB does not change, because the unit current stays the same.

After the last bit, cal_sar switches the half unit on and takes one more comparison of four cycles, so cal_done comes 30 cycles after reset release. range_end is set only if the code is 31 and the replica is still below the reference, or the code is 0 and the replica is still above. A need of 47.2 units ends at code 31 with the half unit (47.5 units, 0.6% high) and leaves the flag low, while a need of 47.8 units sets it. A reset clears the flag together with the code. In ``signoff sim ... calsim`` the typ corner ends at code 14 with a replica error of 1.36% and slow_hot at code 17 with 0.85%, both with range_end low. Over the 20 mismatch samples of ``make mc`` at slow_cold the code lies between 10 and 27, the replica error between 0.018% and 1.08%, and range_end stays low.

Design failures
---------------

Each entry gives what went wrong, its cause and its fix.

Transformer Q held down by the substrate
   The first fit put a few femtofarads of oxide capacitance on a substrate branch of several hundred ohm, and Q stayed near 4.6. The fix is a low-resistance substrate branch (a patterned shield is assumed under each transformer) with the coupling capacitance fitted to the insertion loss.

Input match out of reach with two emitters
   S11 stayed near -5 dB at every corner, because Q1 with two emitters has about 1 kohm of parallel input resistance at 60 GHz and the 1:1 input transformer alone cannot bring that to 50 ohm. Four emitters, a kit MIM trim at rf_in (which with the base trim turns the over-coupled T1 into a double-tuned match) and shunt feedback brought S11 to -9 dB or better at every corner.

Interstage peak below the band
   The gain peaked at 40 to 49 GHz, and K fell to 0.48 at fast_cold there. Q2's Miller capacitance put about 70 fF on a winding that needs about 34 fF, and the flipped transformer's k of 0.56 split the response into two peaks. Trims can only add capacitance, so the fix was fewer emitters in Q2 than in Q1, shunt feedback from collector to base in both stages (an rppd behind a MIM DC block) and an rppd damper in series with each collector trim. The low peak is still where K is smallest (about 39 GHz at fast_cold).

Comparator with a memory
   With the NAND latch straight on the StrongARM outputs, the latch's gates loaded the two outputs unequally depending on its state, and the previous decision won at plus and minus 10 mV. Two small inverters on each side now isolate the latch, so the load on both outputs is equal and does not depend on the state.

Comparator kickback
   A 2 um input pair kicked inp by about 7 mV at each evaluation on 500 fF. A 1 um by 0.26 um pair with 2 um latch devices halves the kick and speeds the regeneration.

Reference parked at zero current
   The first start-up device was an NMOS sensing the loop node, which let the reference sit with both sides near 0.3 V and current only in the resistors at fast_cold. An npn13G2 sensing Q1's base-emitter voltage has a sharp threshold and now releases the loop.

OTA tail that latched
   Biasing the reference OTA's tail from the gate line let the loop latch in a high-current state. The tail now comes from a resistor.

Unit current spread
   A PMOS diode driving the gate line behind an NMOS mirror gave a 1.45 to 1 spread of the unit current over the corners, because the diode and the units sat at different drain-source voltages. The OTA now drives the gate line itself, which brought the reference spread to 1.22 to 1 (on a draft before the final resistor values; not rerun).

MSB step settling in 68 ns
   At slow_cold the DAC output moved about 20 mV on the MSB step, which coupled into the gate line and was undone slowly by the OTA. A tail of about 40 uA and a four times wider input pair brought the settling to 15 ns. The bits are steered to a dump device that sits near the output voltage, rather than switched at their gates, so the gate line barely moves.

Transient gain 0.5 dB low
   The first calsim let the time-step control integrate the 60 GHz burst with Gear steps of its own choosing, and the gain came out 0.5 dB below the S21 of sp at the same code. The burst now comes from a piecewise-linear period of 34 pieces, repeated, whose corners hold the step near 0.5 ps. The replica read-out moved ahead of the burst, so the sub-picosecond steps end with the run.

Testbench traps
   ngspice takes ``>`` in a control-block expression as an output redirect, so calsim's code arithmetic uses ``gt``. ngspice 45 adds tnom to a resistor's instance temperature in its noise, so the 290 K source resistor is written with temp=-10.15 and sp checks its noise temperature before it prints nf_db. A port source of ``.sp`` makes no noise, so sp turns it into a short and uses the resistor for ``.noise``.

DAC range held to a symmetric ratio
   The range was sized for a Qb to Qr ratio of 0.7 to 1.3, but a ratio of two summed areas is skewed upward and its 99.865% point is 1.358. There slow_hot kept only 0.74 codes at the top. dac_range now imposes the true quantiles, and a sixteenth always-on unit moved the range up.

range_end on legitimate end codes
   The flag rose whenever the search ended at code 0 or 31, so a part whose need lay within the half unit of either end failed the cal_range_end row. One more comparison with the half unit on now sets the flag only if the replica is still on the wrong side.
