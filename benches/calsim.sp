Quolna calibration, power and 60 GHz gain, whole circuit with cal_sar in d_cosim

.include ../spice/quolna.spice
.include lib/cal_logic.spice
.include lib/iref_mirror.spice

.param vdd=1.2

* supplies, 90% at 90 ns
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd})

* 50 MHz clock and reset, 50 ohm sources with 50 ps edges
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1.09u 0 1.09005u {vdd})
rrst rst_src rst_n 50

* device under test
xdut rf_in rf_out vdda 0 iref code4 code3 code2 code1 code0 half cmp_clk dec quolna

* calibration logic with standard-cell bridges
xlogic clk rst_n dec code4 code3 code2 code1 code0 half cmp_clk cal_done vddd 0 cal_logic
ccal_done cal_done 0 20f

* bench reference, 2 mA from a PMOS mirror on a bench supply
vbench vbench 0 {vdd}
xiref vbench iref_meter iref_mirror
viref iref_meter iref 0

* replica read-out: cs is held at the decision voltage after the RF burst
vhold hold_src 0 {0.65*vdd}
shold hold_src iref hold_on 0 swhold
vhold_on hold_on 0 pwl(0 0 1.706u 0 1.7061u 1)
.model swhold sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

* 60 GHz burst of 3 ns through a 50 ohm source, matched load
vrf rf_src 0 sin(0 2m 60g 1.700u 0 0)
rrf rf_src rf_in 50
rload rf_out 0 50

.tran 20p 1.716u 0 100p
.options method=gear maxord=2

.control
set num_threads=1
save v(cal_done) v(rst_n) v(rf_out) v(rf_in) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) i(vdda) i(viref) i(vhold) v(vdda)
run

* reset release to cal_done, in clock cycles
meas tran t_rst when v(rst_n)={0.5*vdd} rise=1
meas tran t_done when v(cal_done)={0.5*vdd} rise=1
let cal_cycles = ceil((t_done - t_rst) / 20n)
echo "cal_cycles = $&cal_cycles"

* final code
meas tran c4 find v(code4) at=1.699u
...
.endc
.end
