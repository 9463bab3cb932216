* Quolna top level: transformers, drawn core, bias DAC and comparator

.include lna_core.spice
.include xfmr_nonflipped.spice
.include xfmr_flipped.spice
.include emitter_line.spice

.subckt quolna rf_in rf_out vdda vss iref code4 code3 code2 code1 code0 half cmp_clk dec

* input match, primary grounds rf_in
* The port trim tunes the T1 primary with the base trim, and the emitter line gives the
* real part at the Q1 base (about wT Le).
xt1 rf_in vss b1 vb1 vss xfmr_nonflipped
xtrim_in rf_in vss cap_cmim w=3.34u l=3.34u m=1

xcore b1 c1 e1 b2 c2 nb vb1 vb2 iref vss lna_core

* Q1 emitter degeneration, about 31 pH of TopMetal2 line to vss beside T1
xline e1 vss vss emitter_line

* flipped interstage
xt2 c1 vdda b2 vb2 vss xfmr_flipped

* output match, secondary grounds rf_out
xt3 c2 vdda rf_out vss vss xfmr_nonflipped
xtrim_out rf_out vss cap_cmim w=3.00u l=3.00u m=1

xdac vdda vss nb code4 code3 code2 code1 code0 half bias_dac

* replica collector doubles as the comparator input
xcmp vdda vss cmp_clk iref dec strongarm

.ends quolna
