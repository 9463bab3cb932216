Quolna bias DAC compliance, code 31 with the half unit against its output voltage

.include ../spice/lna_core.spice

.param vdd=1.2

vdda vdda 0 {vdd}

* code 31 and the half unit through kit buffers
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
xb4 code4 hi vdda 0 sg13g2_buf_1
xb3 code3 hi vdda 0 sg13g2_buf_1
xb2 code2 hi vdda 0 sg13g2_buf_1
xb1 code1 hi vdda 0 sg13g2_buf_1
xb0 code0 hi vdda 0 sg13g2_buf_1
xbh half hi vdda 0 sg13g2_buf_1

xdac vdda 0 out code4 code3 code2 code1 code0 half bias_dac
vidac out nb 0

* The windings are DC shorts, so the bases sit on the cold ends.
xcore vb1 vdda 0 vb2 vdda nb vb1 vb2 cs 0 lna_core

* replica held at the decision voltage
vcs cs_src 0 {0.65*vdd}
vics cs_src cs 0

* Forcing source on the DAC output pin. The switch is open while the core alone sets nb,
* then closes so that vforce holds nb and the DAC output with it.
vforce force_src 0 0
sforce force_src nb force_on 0 force_switch
vforce_on force_on 0 0
.model force_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.control
set num_threads=1

* nb with the core as the load
* Vectors belong to the plot of each op, so the figures are carried in variables.
op
let v_bias = v(nb)
let v_raised = v_bias + 0.02
let i_loaded = i(vidac)
set v_bias = "$&v_bias"
set v_raised = "$&v_raised"
set i_loaded = "$&i_loaded"

* output forced to nb and to 20 mV above it
alter vforce_on dc = 1
alter vforce dc = $v_bias
op
let i_bias = i(vidac)
let v_out = v(out)
set i_bias = "$&i_bias"
set v_out_bias = "$&v_out"
alter vforce dc = $v_raised
op
let i_raised = i(vidac)
let v_out = v(out)
let i_bias = $i_bias

* The forced run at nb must repeat the loaded one, and the raised run must move the
* output by 20 mV, or a point did not converge.
let failed = 0
let repeat_error = abs(i_bias - $i_loaded) / $i_loaded
if repeat_error gt 1e-3
  echo "error: the forced point at nb is 1e-3 or more away from the loaded one"
  let failed = 1
end
let step = v_out - $v_out_bias
if abs(step - 0.02) gt 1e-4
  echo "error: the output moved by $&step V, not 20 mV"
  let failed = 1
end

let loss_pct = 100 * (i_bias - i_raised) / i_bias
let v_bias_mv = 1e3 * $v_bias
let headroom_mv = 1e3 * (v(vdda) - $v_bias)
let i_code31_ma = 1e3 * i_bias
let i_raised_ma = 1e3 * i_raised
echo "v_bias_mv = $&v_bias_mv"
echo "headroom_mv = $&headroom_mv"
echo "i_code31_ma = $&i_code31_ma"
echo "i_raised_ma = $&i_raised_ma"
if failed ne 0
  let loss_pct = 1e6
end
echo "loss_pct = $&loss_pct"
.endc
.end
