* Quolna top level: transformers, drawn core, bias DAC and comparator

.include lna_core.spice
.include xfmr_nonflipped.spice
.include xfmr_flipped.spice
.include emitter_line.spice
.include rf_pad.spice
.include pad_stub.spice

.subckt quolna rf_in rf_out vdda vss iref code4 code3 code2 code1 code0 half cmp_clk dec

* input match, rf_in AC-coupled to the T1 primary
* The series MIM takes part of the primary's reactance out, which moves the source impedance
* at the Q1 base toward its noise match near 60 GHz, and the emitter line gives the real part
* at the base (about wT Le).
xt1 t1_primary vss b1 vb1 vss xfmr_nonflipped
xblock_in rf_in t1_primary cap_cmim w=6.00u l=6.00u m=1

* rf_in pad and its ESD path
* A shorted TopMetal2 stub, 10 um wide and 400 um long, takes an HBM zap from the pad to vss
* and resonates the pad's 36 fF near 60 GHz, so it replaces the trim and the bleed. At 2 kV HBM
* (1.3 A peak) it carries 43 mA/um2 in 3 um of TopMetal2 and drops about 0.6 V over its
* 0.44 ohm. Its Q at 60 GHz is about 11, which costs about 0.4 dB of NF at slow_hot.
xpad_in rf_in vss rf_pad
xstub_in rf_in vss vss pad_stub

xcore b1 c1 e1 b2 c2 nb vb1 vb2 iref vss lna_core

* Q1 emitter degeneration, about 42 pH of TopMetal2 line to vss beside T1, with the drawn strap
xline e1 vss vss emitter_line

* flipped interstage
xt2 c1 vdda b2 vb2 vss xfmr_flipped

* output match, rf_out AC-coupled to the T3 secondary
* The series MIM retunes the output toward the low edge of the band, which lifts the smallest
* S21 from 57 to 64 GHz. The rppd bleed (about 5 kohm) gives the pad a DC path and holds
* abs(delta) below 1 at the low end of the sweep, where both ports are now blocked.
xt3 c2 vdda t3_secondary vss vss xfmr_nonflipped
xblock_out t3_secondary rf_out cap_cmim w=7.00u l=7.00u m=1
xtrim_out rf_out vss cap_cmim w=1.50u l=1.50u m=1
xbleed_out rf_out vss vss rppd w=0.5u l=10u b=0 m=1

xdac vdda vss nb code4 code3 code2 code1 code0 half bias_dac

* replica collector doubles as the comparator input
xcmp vdda vss cmp_clk iref dec strongarm

.ends quolna
