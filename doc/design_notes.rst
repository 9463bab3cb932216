Design notes
============

These notes keep the figures that the design rests on and each design failure met so far, with its cause and fix. Every figure names the run that made it. "Schematic" means the xschem netlists of the leaf cells with their estimated wire loads, since no layout is drawn yet. A run named ``signoff sim ... BENCH --corner C`` is ``signoff sim signoff/quolna.toml BENCH --corner C --samples 0`` on the committed tree.

Bias point
----------

All gain devices, the bias device Qb and the replica Qr run at one current density D of 1.0 mA per emitter. Q1 has four emitters (4 mA) and Q2 three (3 mA). Qb and Qr are each two separate npn13G2 instances with Nx=1, so the reference current is 2D = 2.0 mA. The bases are fed from one node through rppd resistors of 1 kohm divided by the emitter count (500 ohm for Qb and Qr, 250 ohm for Q1, 333 ohm for Q2), so the base-current drops match. Q1 went from the planned two emitters to four during tuning (see the input match failure below).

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
     - SP_TYP
   * - slow_cold
     - SP_SC
   * - slow_hot
     - SP_SH
   * - fast_cold
     - SP_FC

The same bench repeats its search at the other end of the temperature range and measures at the corner with that code, as a part calibrated cold and used hot would run. FROZEN_TEXT

Noise figure at slow_hot
------------------------

NF_TEXT

Calibration
-----------

From ``signoff sim ... calsim --corner C``, schematic, with 10 pF on the iref pin and the reference from the bench PMOS mirror:

CAL_TABLE

Over 20 mismatch samples at slow_cold the replica error lies between MC_LOW% and MC_HIGH% and the final code between MC_CODES (``signoff sim signoff/quolna.toml calsim --corner slow_cold --samples 20 -j 6``, 4 min 7 s on six cores).

One calsim run at typ takes CAL_SECONDS s of wall time and CAL_POINTS time points (one ngspice thread, with other runs on the machine). The calibration runs at a 100 ps maximum step, and the step falls below a picosecond only inside the 3 ns burst. The transient gain is about 0.5 dB below the S21 that sp gives at the same corner, partly because the bench reference (1.94 to 1.98 mA) leaves a lower code than the 2.0 mA that sp uses, and partly from the integration of a 60 GHz tone at the steps that the time-step control chooses.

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

The DAC has 36 always-on units and binary bits of 1 to 16 units, so it spans 36 to 67 units (1.86 to 1). The unit current comes from a local reference that sums a PTAT and a CTAT current, and it is about 40 uA at slow_cold. The table gives the code, with the half unit off, at which Qr carries 2.0 mA with cs held at 0.65 vdda. Fractional codes are interpolated between the two codes that bracket 2.0 mA, and the ratio column is the area of Qb over that of Qr (plus and minus 3 sigma for two instances each is 1.3 and 0.7).

============  =====  ===================  ===================
corner        ratio  code needed          units (36 + code)
============  =====  ===================  ===================
typ           1.0    9.0                  45.0
slow_cold     1.0    14.4                 50.4
slow_hot      1.0    14.2                 50.2
fast_cold     1.0    3.4                  39.4
slow_cold     1.3    28.6                 64.6
slow_cold     0.7    below 0              below 36
typ           1.3    21.9                 57.9
typ           0.7    below 0              below 36
slow_hot      1.3    29.1                 65.1
slow_hot      0.7    0.7                  36.7
fast_cold     1.3    15.0                 51.0
fast_cold     0.7    below 0              below 36
============  =====  ===================  ===================

The nominal code at slow_cold needs 50.4 units, 2% below the middle of the range, and the +3 sigma ratio leaves 2.4 units at the top. The range does not reach the -3 sigma ratio at typ, slow_cold and fast_cold. A small Qb makes Qr carry 1/0.7 = 1.43 times its current, more than the 1.3 that the range was sized for. At slow_cold code 0 then gives 2.009 mA, 0.45% high and inside the error budget, but at typ and fast_cold code 0 gives 2.25 and 2.58 mA (12% and 29% high). This stands in signoff/pending. The table comes from ngspice operating points at all 32 codes on the schematic netlists of bias_dac and bias_mirror, with bare npn13G2 devices in place of the gain stages and the area ratio set by scaling Qb's area in a copy of the kit's model outside the repository. It was made before Q1 moved to four emitters and has not been rerun since.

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

Half-unit and cycle count
   No failure was met here: the cal_sar testbench (tests/rtl) checks the half-unit sequence and 27 cycles over 332 cases for each of two parameter sets.

Testbench traps
   ngspice takes ``>`` in a control-block expression as an output redirect, so calsim's code arithmetic uses ``gt``. ngspice 45 adds tnom to a resistor's instance temperature in its noise, so the 290 K source resistor is written with temp=-10.15 and sp checks its noise temperature before it prints nf_db. A port source of ``.sp`` makes no noise, so sp turns it into a short and uses the resistor for ``.noise``.
