Transformer models
==================

The three transformers are stacked single-turn octagons. T1 (input) and T3 (output) are
non-flipped, so their feed lines overlap and the coupling is strong (k 0.91). T2 (interstage)
is flipped, with one winding rotated by 180 degrees, which weakens the coupling to k 0.56. The
models sit outside the drawn core and carry their feed lines, because the extraction gives no
inductance.

Each model is the lumped pi circuit of the planar-transformer modelling paper (Section 3). Every
winding has a series inductance and a skin-effect resistance (see below), the two inductances are
coupled by K, each
terminal has an oxide capacitance to a substrate branch (R in parallel with C), and the windings
are joined by a coupling capacitance, split between the two ends. The subcircuits are
``xfmr_nonflipped`` and ``xfmr_flipped`` with ports ``p1 p2 s1 s2 sub``. The dots are on p1 and
s1, and sub is the substrate terminal.

Fitting
-------

The targets are the measured figures at 60 GHz of the millimetre-wave transformer topologies
paper (Section III, Table II). They are read from the Z-parameters as in the planar-transformer
modelling paper (Sections 5 and 6), with port 1 between p1 and ground, port 2 between s1 and
ground, and p2, s2 and sub grounded:

* L = Im(Z11)/w and Q = Im(Z11)/Re(Z11) for the primary, and likewise from Z22 for the secondary
* k = Im(Z21)/sqrt(Im(Z11) Im(Z22))

The minimum insertion loss is 10 log10 of the maximum available gain. For a series R, L, K
circuit it follows from Q and k alone, which gives -1.92 dB for the flipped figures and -1.66 dB
for the non-flipped ones. The capacitances move it, so the fit takes it as a sixth target. The
oxide and substrate elements are fixed (a patterned shield is assumed under each transformer, so
the substrate branch is a low 60 ohm at each terminal), and the two inductances, the two
resistances at 60 GHz, K and the coupling capacitance are solved for. Each target is met to
better than 0.01%.

The fit is first made with a plain series resistor. The skin-effect ladder then adds a reactance
of 0.65 times its resistance at 60 GHz, which is taken out of Lp and Ls, and K is raised to keep
the mutual inductance, so the Z-parameters at 60 GHz do not change. This works for the flipped
model (K 0.551 becomes 0.592). For the non-flipped model it would need K = 1.006, which is not
passive, so the script fits that model again with the ladder in place and K held below 0.99.
The only solution it finds has a much larger coupling capacitance (62 fF against 9.4 fF with the
plain resistor). It meets every 60 GHz target, but our rough estimate from the winding area is
10 to 15 fF between the windings, so the non-flipped model away from 60 GHz is the least
certain part of the set. It lowers K of the amplifier near 43 GHz (0.72 at fast_cold_wcs with
the earlier stage 2 damper, against 0.88 with the non-passive K = 1.006 model).

The models are written by::

    python3 scripts/fit_xfmr.py --check

which fits both, writes ``spice/xfmr_flipped.spice`` and ``spice/xfmr_nonflipped.spice``, and with
``--check`` runs ngspice (``.sp`` from the written files) and reads the figures back. Never edit
the model files by hand. The table below is from that ngspice run.

.. list-table:: Figures at 60 GHz, ngspice on the written models
   :header-rows: 1

   * - model
     - temperature
     - LP (pH)
     - LS (pH)
     - QP
     - QS
     - k
     - minimum insertion loss (dB)
   * - flipped
     - 0 C
     - 205.3
     - 203.4
     - 8.01
     - 8.42
     - 0.562
     - -1.864
   * - flipped
     - 27 C
     - 206.0
     - 204.0
     - 7.80
     - 8.20
     - 0.560
     - -1.920
   * - flipped
     - 85 C
     - 207.4
     - 205.2
     - 7.39
     - 7.77
     - 0.557
     - -2.036
   * - non-flipped
     - 0 C
     - 176.5
     - 181.5
     - 5.89
     - 5.89
     - 0.911
     - -1.606
   * - non-flipped
     - 27 C
     - 177.0
     - 182.0
     - 5.70
     - 5.70
     - 0.910
     - -1.660
   * - non-flipped
     - 85 C
     - 178.0
     - 183.0
     - 5.34
     - 5.34
     - 0.908
     - -1.773

.. list-table:: Element values
   :header-rows: 1

   * - element
     - flipped
     - non-flipped
   * - primary inductance Lp
     - 173.06 pH
     - 150.98 pH
   * - secondary inductance Ls
     - 170.47 pH
     - 155.17 pH
   * - primary resistance Rp at 60 GHz and 27 C
     - 7.940 ohm
     - 9.195 ohm
   * - secondary resistance Rs at 60 GHz and 27 C
     - 7.091 ohm
     - 8.846 ohm
   * - coupling K
     - 0.5923
     - 0.9671
   * - coupling capacitance (total, half at each end)
     - 4.82 fF
     - 62.28 fF
   * - oxide capacitance, each primary terminal
     - 2.25 fF
     - 1.50 fF
   * - oxide capacitance, each secondary terminal
     - 3.00 fF
     - 1.95 fF
   * - substrate branch, each terminal
     - 60 ohm and 1 fF
     - 60 ohm and 1 fF

The inductances are below the measured L because the shunt and coupling capacitances and the
ladder's own inductance raise the effective inductance at 60 GHz. The flipped model has more oxide capacitance because part of each
winding is not covered by the other.

Skin effect and temperature
---------------------------

At 60 GHz the skin depth in aluminium, delta = sqrt(rho / (pi f mu0)), is about 0.35 um, far
below the 2 um and 3 um of TopMetal1 and TopMetal2. A winding's resistance then goes as
rho / delta, that is as sqrt(f rho). We take it to follow the square root of frequency from 1 to
120 GHz, through the 60 GHz value of the fit::

    R(f) = R(60 GHz) sqrt(f / 60 GHz)

The DC resistance is set at half the 1 GHz value (0.065 R(60 GHz)), so that the law still holds
at 1 GHz. A constant resistance at its 60 GHz value would overstate the loss by about 15% at
45 GHz, near where K of the amplifier is smallest, and so would flatter the stability.

Each winding is a DC resistor followed by four sections of R in parallel with L, as in the
emitter line. The section values are fitted once, normalised to 1 ohm at 60 GHz, and scaled by
each winding's resistance, so every winding has the same corner frequencies (0.96, 4.7, 20.8 and
105 GHz). The fit is within 0.6% of the law from 1 to 120 GHz and exact at 60 GHz.

.. list-table:: Winding resistance against the square-root law, 27 C
   :header-rows: 1

   * - frequency
     - R / R(60 GHz), model
     - sqrt(f / 60 GHz)
   * - DC
     - 0.065
     -
   * - 1 GHz
     - 0.129
     - 0.129
   * - 10 GHz
     - 0.408
     - 0.408
   * - 30 GHz
     - 0.710
     - 0.707
   * - 45 GHz
     - 0.865
     - 0.866
   * - 60 GHz
     - 1.000
     - 1.000
   * - 90 GHz
     - 1.232
     - 1.225
   * - 120 GHz
     - 1.409
     - 1.414

Aluminium's resistivity rises by about 0.4% per K. The DC resistor follows it (tc1 = 0.004), and
the skin-effect resistors, which go as sqrt(rho), rise at half the rate (tc1 = 0.002). Both use
tnom = 27 and are linear on either side of it, so a cold corner gets a lower resistance as well.
The quadratic term of sqrt(rho) is left out because it changes R by less than 0.6% at 85 C. At
85 C, Q at 60 GHz falls by 5 to 6% and the insertion loss grows by about 0.11 dB a transformer,
as the table above shows. Only the 27 C figures are targets.

Emitter line
------------

Stage 1 is degenerated by a short line from the Q1 emitter (core port e1) to ground. It gives
the Q1 base a real input resistance of about wT Le with no resistor noise. Like the
transformers, it is placed outside the drawn core, because the extraction gives no inductance and
the PDK has no inductor model. The line is a TopMetal2 strip 10 um wide and 112 um long over a
Metal1 ground plane, on the typical interconnect stack of the PDK (TopMetal2 3.0 um thick at
0.011 ohm per square, 9.73 um of oxide with a relative permittivity of 4.1 between Metal1 and
TopMetal2, Metal1 at 0.110 ohm per square). The model is written by::

    python3 scripts/emitter_line.py --width 10 --length 112 --strap 7.79 2.60 7.11 1.55 --emitters 3

The script takes the inductance and capacitance per unit length from the Hammerstad and Jensen
microstrip formulas (Z0 65.2 ohm, effective permittivity 3.03), which give 42.4 pH and 10.0 fF for
the whole line. The strip carries its current in one skin depth on the face toward the ground, and
the Metal1 return, which is about one skin depth thick, keeps its DC resistance under a width of
w + 2h. The series resistance is fitted with a DC resistor and two R-L sections to within 6% from
1 to 120 GHz. It is 0.54 ohm at DC and 1.42 ohm at 60 GHz. The line is split into two
pi sections. As in the windings, the skin-effect resistors use tc1 = 0.002 and the DC resistor
uses tc1 = 0.004.

The strap that joins the Q1 emitters to the e1 pin is drawn in the core, but a
capacitance-only extraction gives it no inductance, so the model puts it in series ahead of the
line. ``make gds`` prints its figures: 7.79 um from the core edge to the last emitter, a pad
2.60 um long and 7.11 um wide, then a strip 1.55 um wide over the three emitters. They go to
``--strap`` in that order. Each piece takes the per-length inductance of a TopMetal2 microstrip of
its width on the same stack (0.43 pH/um for the pad, 0.62 pH/um for the strip). The pad carries the
whole emitter current, while over the emitters the current drops by a third at each emitter,
so each piece of the strip counts with the square of its share. That gives 2.25 pH and 17 mohm
(TopMetal2 alone, at DC). With the whole current over the full strip it would be 4.3 pH. The
strap's capacitance is in the extraction already, so the model adds none. Note that the figures
must follow the layout: a change of Q1's emitter count or of the strap's drawing needs the
script rerun with the new line that ``make gds`` prints.

The DC drop on the line (1.7 mV at 3 mA) lowers the Q1 current by about 3% against Q2 at the same
bias, which the stage-to-replica figure of sp includes.

Minimum insertion loss measurement
----------------------------------

``python/insertion_loss.py`` reads a two-port Touchstone file with scikit-rf and returns the
worst (most negative) minimum insertion loss in a band, from ``Network.max_gain``. For example::

    python3 python/insertion_loss.py xfmr_flipped.s2p --band 59e9 61e9
    min_insertion_loss_db = -1.9200

It raises ``InsertionLossError`` for a missing file, data that is not a two-port, a band outside
the data, and a file that does not parse. Note that a Touchstone 1.0 two-port whose frequency
falls from one row to the next starts its noise block there, so rows must be written in rising
frequency, and the measurement refuses a file whose frequency column does not rise.

The tests in ``tests/test_insertion_loss.py`` write the two models' S-parameters with ngspice
(``wrs2p``) at test time and check -1.92 dB and -1.66 dB within 0.05 dB at 60 GHz. ngspice is
required and the test fails without it. The other cases are in ``tests/cases/il_*``:

.. list-table::
   :header-rows: 1

   * - case
     - expected
   * - il_lossless.s2p (S11 = S22 = j0.6, S21 = 0.8)
     - 0 dB, although S21 alone is -1.94 dB
   * - il_worst_first.s2p, il_worst_last.s2p (matched 1, 2 and 3 dB attenuators)
     - -3 dB in both orders, -2 dB when the band stops at 60 GHz
   * - il_one_port.s1p, il_missing_port.s2p, il_garbled.s2p, a missing file
     - error
   * - il_decreasing.s2p (rows from 61 down to 59 GHz), il_repeated.s2p (two rows at 60 GHz)
     - error, because scikit-rf keeps only the first row of such a file
