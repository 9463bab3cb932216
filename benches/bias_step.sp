Quolna bias DAC MSB trial step (code 0 to 16) into the loaded core

.include ../spice/lna_core.spice

.param vdd=1.2
.param tstep=300n

vdda vdda 0 {vdd}

* code drive through kit buffers, code4 steps with a 100 ps edge
vc4 c4_src 0 pwl(0 0 {tstep} 0 {tstep+100p} {vdd})
rc4 c4_src c4_in 1k
xb4 code4 c4_in vdda 0 sg13g2_buf_1
rlow low 0 1k
xb3 code3 low vdda 0 sg13g2_buf_1
xb2 code2 low vdda 0 sg13g2_buf_1
xb1 code1 low vdda 0 sg13g2_buf_1
xb0 code0 low vdda 0 sg13g2_buf_1
xbh half low vdda 0 sg13g2_buf_1

xdac vdda 0 out code4 code3 code2 code1 code0 half bias_dac
vidac out nb 0

* The windings are DC shorts on this time scale, so the bases sit on the cold ends.
xcore vb1 vdda 0 vb2 vdda nb vb1 vb2 cs 0 lna_core

* replica held at the decision voltage
vcs cs_src 0 {0.65*vdd}
vics cs_src cs 0

.tran 50p 600n 0 200p

.control
set num_threads=1
save i(vics) i(vidac) v(code4) v(vdda)
run
linearize i(vics) v(code4) v(vdda)

* edge at the buffer output
let t = time
let vc = v(code4)
let above = (vc gt 0.5 * vecmax(v(vdda)))
let t0 = vecmin(t + 1 - above)
let ir = i(vics)

* levels before the step and at the end
let first_win = (t gt t0 - 60e-9) * (t lt t0 - 10e-9)
let final_win = (t gt 560e-9)
let i_before = mean(ir * first_win) / mean(first_win)
let i_after = mean(ir * final_win) / mean(final_win)
let rise = i_after - i_before
let late = (t gt t0)
let i_peak = vecmax(ir * late)

* a quarter LSB is 1/64 of the MSB step
let band = rise / 64
let outside = late * (abs(ir - i_after) gt band)
let t_last = vecmax(t * outside)
let settle = (t_last - t0) * 1e9
let overshoot = 100 * (i_peak - i_after) / rise
let i_before_ma = 1e3 * i_before
let i_after_ma = 1e3 * i_after
echo "i_before_ma = $&i_before_ma"
echo "i_after_ma = $&i_after_ma"
if rise lt 1e-4
  echo "step too small, the DAC is not working"
  let overshoot = 1e6
  let settle = 1e6
end
echo "overshoot_pct = $&overshoot"
echo "settle_ns = $&settle"
.endc
.end
