Quolna bias DAC start-up from 0 V, fast and slow supply ramps

.include ../spice/lna_core.spice

.param vdd=1.2
.param tramp=10n
.param tstop=2u

* Supply ramps of 10 ns and 5 us. The reference current follows vdda while it still rises,
* so a linear ramp spends its last 10% inside the settling time; 5 us keeps that to 500 ns.
* Code 16 follows the supply through kit buffers.
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vhi hi_src 0 pwl(0 0 {tramp} {vdd})
rhi hi_src hi 1k
rlow low 0 1k
xb4 code4 hi vdda 0 sg13g2_buf_1
xb3 code3 low vdda 0 sg13g2_buf_1
xb2 code2 low vdda 0 sg13g2_buf_1
xb1 code1 low vdda 0 sg13g2_buf_1
xb0 code0 low vdda 0 sg13g2_buf_1
xbh half low vdda 0 sg13g2_buf_1

xdac vdda 0 out code4 code3 code2 code1 code0 half bias_dac
vidac out nb 0
* The windings are DC shorts, so the bases sit on the cold ends.
xcore vb1 vdda 0 vb2 vdda nb vb1 vb2 cs 0 lna_core

* replica held at the decision voltage, following the supply
vcs cs_src 0 pwl(0 0 {tramp} {0.65*vdd})
vics cs_src cs 0

.tran 1n {tstop} 0 2n uic

.control
set num_threads=1

* We time and judge the local reference itself, the drain current of MB (the PTAT plus CTAT
* branch b, 11.5 uA by design), so that a live reference is not called dead when the DAC
* output loses current near its compliance limit. The name follows the xschem netlist of bias_dac.
let i_design = 11.5e-6
let worst = 0

foreach ramp 10e-9 5e-6
  alterparam tramp = $ramp
  let tstop_value = $ramp + 2e-6
  alterparam tstop = $&tstop_value
  reset
  save @n.xdac.xmb.nsg13_lv_pmos[ids] i(vidac) v(vdda)
  run
  let i_ref = @n.xdac.xmb.nsg13_lv_pmos[ids]
  linearize v(vdda) i(vidac) i_ref

  * A reference that cannot be read leaves the ramp at 1e6 ns, never at a stale or zero time.
  let t_settle = 1e6
  let t = time
  let vd = v(vdda)
  let i_out = abs(i_ref)
  let i_dac_final = 1e3 * i(vidac)[length(t) - 1]
  let t90 = vecmin(t + 1 - (vd gt 0.9 * vecmax(vd)))
  let final_win = (t gt vecmax(t) - 100e-9)
  let i_final = mean(i_out * final_win) / mean(final_win)
  let outside = (t gt t90) * (abs(i_out - i_final) gt 0.005 * i_final)
  let t_settle = (vecmax(t * outside) - t90) * 1e9
  if t_settle lt 0
    let t_settle = 0
  end
  if i_final lt 0.8 * i_design
    let t_settle = 1e6
  end
  let i_final_ua = 1e6 * i_final
  echo "ramp $ramp s: reference $&i_final_ua uA, DAC output $&i_dac_final mA, settled after $&t_settle ns"
  if t_settle gt worst
    let worst = t_settle
  end
end

echo "time_ns = $&worst"
.endc
.end
