* Quolna top level: transformers, drawn core, bias DAC and comparator

.include lna_core.spice
.include xfmr_nonflipped.spice
.include xfmr_flipped.spice

.subckt quolna rf_in rf_out vdda vss iref code4 code3 code2 code1 code0 half cmp_clk dec

* input match, primary grounds rf_in
xt1 rf_in vss b1 vb1 vss xfmr_nonflipped

xcore b1 c1 b2 c2 nb vb1 vb2 iref vss lna_core

* flipped interstage
xt2 c1 vdda b2 vb2 vss xfmr_flipped

* output match, secondary grounds rf_out
xt3 c2 vdda rf_out vss vss xfmr_nonflipped

xdac vdda vss nb code4 code3 code2 code1 code0 half bias_dac

* replica collector doubles as the comparator input
xcmp vdda vss cmp_clk iref dec strongarm

.ends quolna
