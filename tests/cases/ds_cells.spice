* The cells of bench calsim
* lna_core, extracted by Magic
.subckt lna_core b1 c1 e1 b2 c2 nb vb1 vb2 cs vss
.ends lna_core
* bias_dac
.subckt bias_dac vdda vss out code4 code3 code2 code1 code0 half
.ends bias_dac
* strongarm
.subckt strongarm vdda vss clk inp dec
.ends strongarm
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends sg13g2_buf_1
