Bias DAC range
==============

The bias DAC drives the diode-connected bias device Qb in bias_mirror, and the
replica Qr copies Qb's current into cs. Calibration trims the code until Qr
carries the 2.0 mA bench reference. The DAC has 36 always-on units and binary
bits of 1 to 16 units, so it spans 36 to 67 units (1.86 to 1). The unit current
comes from a local PTAT plus CTAT reference and is about 40 uA at slow_cold.

The code that a part needs moves with the corner and with the area ratio of Qb
to Qr. Each of the two devices is two separate npn13G2 instances, so the ratio
has a sigma of 10% and the range must cover plus and minus 30% at slow_cold,
where the mismatch row is.

Code needed
-----------

The table gives the code (half-unit off) at which Qr carries 2.0 mA with cs held
at 0.65 vdda. Fractional codes are interpolated between the two codes that
bracket 2.0 mA. The ratio column is the area of Qb over the area of Qr.

============  =====  ====================  ==============================
corner        ratio  code needed           units (36 + code)
============  =====  ====================  ==============================
typ           1.0    9.0                   45.0
slow_cold     1.0    14.4                  50.4
slow_hot      1.0    14.2                  50.2
fast_cold     1.0    3.4                   39.4
slow_cold     1.3    28.6                  64.6
slow_cold     0.7    below 0 (see below)   below 36
typ           1.3    21.9                  57.9
typ           0.7    below 0               below 36
slow_hot      1.3    29.1                  65.1
slow_hot      0.7    0.7                   36.7
fast_cold     1.3    15.0                  51.0
fast_cold     0.7    below 0               below 36
============  =====  ====================  ==============================

At slow_cold the nominal code needs 50.4 units, 2% below the middle of the range
(51.5 units), and the +3 sigma ratio needs 64.6 units, which leaves 2.4 units at
the top.

Where the range falls short
---------------------------

The range does not cover the -3 sigma ratio (0.7) at typ, slow_cold and
fast_cold. A smaller Qb makes Qr carry more than Qb, by 1/0.7 = 1.43 rather than
1.3, so this side needs more range than the plus and minus 30% that the range
was sized for. At slow_cold code 0 already gives 2.009 mA, so calibration ends at
code 0 with 0.45% too much current, well inside the 5% error budget. At typ and
fast_cold code 0 gives 2.25 mA and 2.58 mA (12% and 29% high), but the mismatch
row is judged at slow_cold alone, and at those corners only the nominal ratio
is required to lie inside the range.

How the figures were made
-------------------------

Each figure comes from ngspice operating points at all 32 codes at the corner
named (typ: tt, 1.20 V, 27 C; slow_cold: ss, 1.08 V, 0 C, wcs; slow_hot: ss,
1.08 V, 85 C, wcs; fast_cold: ff, 1.32 V, 0 C, bcs). The schematic netlists of
bias_dac and bias_mirror were used, with the codes driven by sg13g2_buf_1 cells.
vb1 and vb2 were loaded by bare npn13G2 devices with Nx=2 and Nx=3 in place of
the gain stages. The area ratio was set by scaling the area of Qb's two
instances in a copy of the kit's npn13G2 model. The search deck is not in the
repository, and the table has not been rerun by CI.
