# cal_sar timing at the 50 MHz calibration clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# comparator strobe
# cmp_clk is clk inverted and gated by a latch, so it is declared as a combinational
# copy of clk at the port. The comparator decision on dec is then timed from the
# strobe that started it, with 5 ns for the StrongARM and its latch.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]
set_input_delay -clock cmp_clk -max 5.0 [get_ports dec]
set_input_delay -clock cmp_clk -min 0.5 [get_ports dec]

# asynchronous and static inputs
# rst_n, cal_start and override pass through synchronisers. override_code and
# override_half are test settings that are written before override is asserted, and
# a change while it is high may show a mixed code for one cycle, so none of them has
# a timed path.
set asynchronous_inputs [get_ports {rst_n cal_start override override_code* override_half}]
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_false_path -from $asynchronous_inputs

# DAC drive and readback
set data_outputs [get_ports {code* half cal_done range_end cal_code* status*}]
set_output_delay -clock clk -max 4.0 $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
