Quolna calibration, power and 60 GHz gain, whole circuit with cal_sar in d_cosim

.include ../spice/quolna.spice
.include lib/cal_logic.spice
.include lib/iref_mirror.spice
.include lib/package_lead.spice

.param vdd=1.2

* supplies, 90% at 90 ns
* vdda reaches the chip through the package, ground is the chip's plane
vdda supply 0 pwl(0 0 100n {vdd})
xlead supply vdda package_lead
vddd vddd 0 pwl(0 0 100n {vdd})

* 50 MHz clock and reset through 50 ohm, 50 ps edges
* rst_n rises 1.005 us after vdda passes 90%, between clock edges
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1.095u 0 1.09505u {vdd})
rrst rst_src rst_n 50

xdut rf_in rf_out vdda 0 iref code4 code3 code2 code1 code0 half cmp_clk dec quolna

xlogic clk rst_n dec code4 code3 code2 code1 code0 half cmp_clk cal_done range_end vddd 0 cal_logic
ccal_done cal_done 0 20f
crange_end range_end 0 20f

* bench reference, a PMOS mirror on a bench supply
vbench vbench 0 {vdd}
xiref vbench iref_meter iref_mirror
viref iref_meter iref 0
* the largest routing and decoupling capacitance that the iref pin may carry
ciref iref 0 10p

* replica read-out: after cal_done a meter holds cs at the decision voltage
vhold hold_src 0 {0.65*vdd}
shold hold_src iref hold_on 0 hold_switch
vhold_on hold_on 0 pwl(0 0 1.695u 0 1.69501u 1)
.model hold_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

* 3 ns burst at 60 GHz, 2 mV open-circuit through 50 ohm, at the end of the run
* One period in 34 straight pieces, repeated. Its corners are breakpoints, so the
* time step stays near 0.5 ps through the burst and nowhere else.
vrf rf_src 0 pwl(
+ 0.0000p 0.00000m 0.4902p 0.36750m 0.9804p 0.72248m 1.4706p 1.05286m 1.9608p 1.34739m
+ 2.4510p 1.59603m 2.9412p 1.79033m 3.4314p 1.92365m 3.9216p 1.99147m 4.4118p 1.99147m
+ 4.9020p 1.92365m 5.3922p 1.79033m 5.8824p 1.59603m 6.3725p 1.34739m 6.8627p 1.05286m
+ 7.3529p 0.72248m 7.8431p 0.36750m 8.3333p 0.00000m 8.8235p -0.36750m 9.3137p -0.72248m
+ 9.8039p -1.05286m 10.2941p -1.34739m 10.7843p -1.59603m 11.2745p -1.79033m 11.7647p -1.92365m
+ 12.2549p -1.99147m 12.7451p -1.99147m 13.2353p -1.92365m 13.7255p -1.79033m 14.2157p -1.59603m
+ 14.7059p -1.34739m 15.1961p -1.05286m 15.6863p -0.72248m 16.1765p -0.36750m 16.6667p -0.00000m) r=0 td=1.725u
rrf rf_src rf_in 50
rload rf_out 0 50

.tran 20p 1.728u 0 100p

.control
set num_threads=1
save v(clk) v(rst_n) v(cal_done) v(range_end) v(rf_src) v(rf_out) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(supply) v(vdda) v(iref) i(vdda) i(viref) i(vhold)
run

let vs = v(supply)[length(v(supply)) - 1]
let vmid = vs / 2

* reset release to cal_done, counted in clock edges
meas tran t_rst when v(rst_n)=$&vmid rise=1
meas tran t_done when v(cal_done)=$&vmid rise=1
meas tran t_edge when v(clk)=$&vmid rise=1 td=$&t_rst
let cal_cycles = floor((t_done - t_edge) / 20n + 0.5) + 1
echo "cal_cycles = $&cal_cycles"

* final code
meas tran b4 find v(code4) at=1.70u
meas tran b3 find v(code3) at=1.70u
meas tran b2 find v(code2) at=1.70u
meas tran b1 find v(code1) at=1.70u
meas tran b0 find v(code0) at=1.70u
meas tran bh find v(half) at=1.70u
let code = 16*(b4 gt vmid) + 8*(b3 gt vmid) + 4*(b2 gt vmid) + 2*(b1 gt vmid) + (b0 gt vmid)
let half_on = bh gt vmid
echo "code = $&code"
echo "half_on = $&half_on"

* a code at either end of the range may not have reached the reference
meas tran end_level find v(range_end) at=1.70u
let range_end = end_level gt vmid
echo "range_end = $&range_end"

* analog supply power after cal_done
meas tran ivdda avg i(vdda) from=1.70u to=1.72u
let power = -ivdda * vs * 1000
echo "power_mw = $&power"

* 60 GHz gain over the last nanosecond of the burst
meas tran vout_rms rms v(rf_out) from=1.727u to=1.728u
meas tran vsrc_rms rms v(rf_src) from=1.727u to=1.728u
let gain = 20*log10(2*vout_rms/vsrc_rms)
echo "gain_db = $&gain"

* replica at the decision voltage against the reference
meas tran iref_read avg i(viref) from=1.715u to=1.72u
meas tran ihold_read avg i(vhold) from=1.715u to=1.72u
let replica = iref_read - ihold_read
let error = 100*abs(replica - iref_read)/iref_read
let iref_ma = iref_read*1000
echo "iref_ma = $&iref_ma"
echo "cal_error_pct = $&error"

* calibration trace for the datasheet, one point a nanosecond
* The replica collector current is the reference less the meter and the pin capacitor,
* so it reads the replica only where cs settles (each trial's end, and under the meter).
let code_trace = 16*(v(code4) gt vmid) + 8*(v(code3) gt vmid) + 4*(v(code2) gt vmid) + 2*(v(code1) gt vmid) + (v(code0) gt vmid)
let half_trace = v(half) gt vmid
let replica_trace = i(viref) - i(vhold) - 10p*deriv(v(iref))
let cs_trace = v(iref)
let reference_trace = i(viref)
let tgrid = vector(1729) * 1n
setplot new
let time = tran1.tgrid
setscale time
let code = interpolate(tran1.code_trace)
let half = interpolate(tran1.half_trace)
let replica_a = interpolate(tran1.replica_trace)
let reference_a = interpolate(tran1.reference_trace)
let cs_v = interpolate(tran1.cs_trace)
set wr_singlescale
set wr_vecnames
wrdata cal_trace.txt code half replica_a reference_a cs_v
.endc
.end
