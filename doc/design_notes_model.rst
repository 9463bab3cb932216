Real-number model
-----------------

quolna_model (model/quolna_model.sv, described in doc/model.rst) runs cal_sar against a behavioural DAC, replica and comparator, and chains the 60 GHz admittances of the two stages and the three transformers into S21, a Friis noise figure and a Rapp compression law on the output stage. The bench model (benches/model.py) takes every parameter from block simulations of the extracted core, bias_dac and strongarm at the corner, runs the model in Icarus through a calibration and an input power sweep, and simulates the whole amplifier's S21 on transistors at the code that the same search as sp finds. One corner takes about 20 s on one core, extraction included.

The stage admittances are measured at two codes five apart around the settled code and interpolated in the stage current. A plain chain of scalar gains was never tried, because the stages load each other through the transformers. The cross terms between the two stages in the core's 4-port matrix are below 1e-7 S against 1e-3 to 4e-2 S on the stage blocks, so treating the core as two separate two-ports costs nothing measurable.

From ``make model`` on commit efc090d (``signoff sim ... model --corner C --out build/signoff/model_C`` at each corner, then scripts/model_records.py):

.. list-table::
   :header-rows: 1

   * - corner
     - code, model and transistors
     - S21 model (dB)
     - S21 transistors (dB)
     - S21 error (dB)
     - NF model (dB)
     - NF transistors (dB)
     - input 1 dB point, model (dBm)
   * - typ
     - 14, 14
     - 15.136
     - 15.160
     - 0.024
     - 5.31
     - 5.30
     - -19.85
   * - slow_cold
     - 17, 17
     - 13.320
     - 13.335
     - 0.015
     - 5.52
     - 5.51
     - -19.38
   * - slow_hot
     - 18, 18
     - 10.746
     - 10.765
     - 0.019
     - 6.89
     - 6.88
     - -16.28
   * - fast_cold
     - 10, 10
     - 18.561
     - 18.588
     - 0.028
     - 4.36
     - 4.35
     - -22.28
   * - fast_hot_low
     - 11, 11
     - 15.793
     - 15.821
     - 0.028
     - 5.57
     - 5.56
     - -19.75
   * - fast_cold_wcs
     - 16, 16
     - 18.992
     - 19.011
     - 0.019
     - 4.31
     - 4.31
     - -22.39
   * - slow_cold_bcs
     - 8, 8
     - 12.880
     - 12.911
     - 0.032
     - 5.58
     - 5.57
     - -19.31

The model stays within 0.032 dB of the transistors at every corner, against the 0.5 dB of model_agreement. It reads 0.015 to 0.032 dB low at every corner. We have not traced that offset. The replica currents agree within 0.2 % (1.9968 against 1.9932 mA at slow_cold) and move both ways, so the likelier causes are the transformer blocks, whose cold ends are grounded where the core decouples them, and the curvature of the admittances between the two currents. The noise figures agree within 0.015 dB, because each stage's noise factor is measured at the source impedance that it sees in the chain, which makes Friis exact for these blocks. The noise figure is not a row on the model.

The stretch row ip1db is met at five corners and missed at fast_cold (-22.28 dBm) and fast_cold_wcs (-22.39 dBm). The output stage compresses at about the same output level at every corner, so the input point follows the gain, and the fast corners have 3 to 4 dB more of it. It stands in signoff/pending. Note that only the output stage compresses in the model, and the law is fitted on transients from 1 to 190 mV of source drive, so the point at fast_cold lies slightly beyond the last drive (0.6 dB of compression at 190 mV) and is extrapolated by the law. The fine sweep of make model (0.1 dB steps) gives -19.89 dBm at typ against -19.85 dBm from the bench's 0.5 dB steps.

Calibration on the model over bench references from 1.0 to 3.6 mA (make model, build/model/calibration.csv) stays in range from 1.2 to 3.1 mA at typ, 1.0 to 2.7 mA at slow_hot, 1.3 to 3.5 mA at fast_cold and from 1.4 mA up to at least 3.6 mA at slow_cold_bcs. Inside the range the replica lies within 2.5 % of the reference (the half step of the DAC at 1.3 mA at fast_cold). Outside it range_end is set at every corner. Far from 2.0 mA the model's gain is extrapolated from the two measured currents and is not held to the transistors.

A row of our own, model_s21, holds the model's S21 to the specification's 10 dB. model_agreement cannot fail for an honest slip in a block, because the model takes its parameters from the same blocks, so the planted fault missing_emitter is aimed at model_s21. The patch drops Q2 to one emitter in spice/lna_core.spice, and make gds redraws the core from it. Run on a copy of the tree at efc090d with the patch applied and ``make all`` (``signoff sim ... model --corner slow_hot`` and ``--corner typ``), the model gives 5.66 dB at slow_hot and 9.55 dB at typ, so model_s21 fails at both, while model_agreement still holds (0.012 dB at slow_hot, 0.10 dB at typ). At fast_cold the model keeps 12.70 dB with the fault (an earlier copy of the same bench), so that corner alone would not catch it. At typ the faulty part settles at code 14 in the model and 13 on transistors. The replica at code 14 without the half unit lies within 0.05 % of the 2.0 mA reference there, which is closer than the straight-line fit of the replica holds, and the one code costs 0.10 dB of agreement.

Bench failures met while building the model bench:

A second transient in one ngspice session
   The compression deck first ran its drive levels as transients one after another with ``alter`` on the source. The second transient stopped at its first time point with the HBT's temperature limiter fed a NaN. A ``reset`` before each level cures it, but it drops every ``alter``, so the code lines and the source elements are written in again inside the loop.

Notes of ngspice inside the output lines
   At slow_hot the block deck's "transformer 8" line came back cut in two by ngspice's gmin-stepping notes on stderr, and the parser refused it. The bench now runs ngspice line-buffered and reads stdout and stderr apart.

Compression of a stage driven by an ideal source
   The output stage was first driven by an ideal 60 GHz source straight at its base. That bypasses the shunt feedback to b2 and the source impedance of the interstage, and the stage showed 2.9 dB of compression at 50 mV (a hand run at typ, not kept). The deck now drives the base through a parallel R, L and C that give the source impedance of the input transformer, stage 1 and the interstage at the settled code.
