* cal_sar in d_cosim (Icarus) with kit standard cells at its bridges

.subckt cal_logic clk_in rst_in dec_in code4 code3 code2 code1 code0 half cmp_clk cal_done range_end vddd vss

* input cells
xinclk clk_buf clk_in vddd vss sg13g2_buf_1
xinrst rst_buf rst_in vddd vss sg13g2_buf_1
xindec dec_buf dec_in vddd vss sg13g2_buf_1

* bridges and logic
* Every delay is set here because XSPICE defaults to 1 ns, which would shift the
* comparator strobe against the clock by a twentieth of a period.
aclkin [clk_buf rst_buf dec_buf] [clk_d rst_d dec_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

asar [clk_d rst_d dec_d] [code4_d code3_d code2_d code1_d code0_d half_d cmp_clk_d cal_done_d range_end_d] cal_sar_cosim
.model cal_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar_cosim.vvp"] delay=10p

aout [code4_d code3_d code2_d code1_d code0_d half_d cmp_clk_d cal_done_d range_end_d]
+ [code4_a code3_a code2_a code1_a code0_a half_a cmp_clk_a cal_done_a range_end_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

* output cells
xoutcode4 code4 code4_a vddd vss sg13g2_buf_2
xoutcode3 code3 code3_a vddd vss sg13g2_buf_2
xoutcode2 code2 code2_a vddd vss sg13g2_buf_2
xoutcode1 code1 code1_a vddd vss sg13g2_buf_2
xoutcode0 code0 code0_a vddd vss sg13g2_buf_2
xouthalf half half_a vddd vss sg13g2_buf_2
xoutclk cmp_clk cmp_clk_a vddd vss sg13g2_buf_2
xoutdone cal_done cal_done_a vddd vss sg13g2_buf_1
xoutend range_end range_end_a vddd vss sg13g2_buf_1

.ends cal_logic
