Quolna DAC range, the code the replica needs at nominal and at the 3 sigma points of the Qb to Qr area ratio

* Run by dac_range.py, which includes lna_core, bias_dac and the kit's cells above the
* circuit and the corner below it, and writes an alter line for each Qb device it finds.

.param tstep=200n
.param tfirst=1u

vdda vdda 0 {vdd}

* binary count on the code lines through kit buffers, code n from tfirst + n*tstep
vc0 c0_src 0 pulse(0 {vdd} {tfirst+1*tstep} 100p 100p {1*tstep-100p} {2*tstep})
vc1 c1_src 0 pulse(0 {vdd} {tfirst+2*tstep} 100p 100p {2*tstep-100p} {4*tstep})
vc2 c2_src 0 pulse(0 {vdd} {tfirst+4*tstep} 100p 100p {4*tstep-100p} {8*tstep})
vc3 c3_src 0 pulse(0 {vdd} {tfirst+8*tstep} 100p 100p {8*tstep-100p} {16*tstep})
vc4 c4_src 0 pulse(0 {vdd} {tfirst+16*tstep} 100p 100p {16*tstep-100p} {32*tstep})
rc0 c0_src c0_in 1k
rc1 c1_src c1_in 1k
rc2 c2_src c2_in 1k
rc3 c3_src c3_in 1k
rc4 c4_src c4_in 1k
xb0 code0 c0_in vdda 0 sg13g2_buf_1
xb1 code1 c1_in vdda 0 sg13g2_buf_1
xb2 code2 c2_in vdda 0 sg13g2_buf_1
xb3 code3 c3_in vdda 0 sg13g2_buf_1
xb4 code4 c4_in vdda 0 sg13g2_buf_1
rlow low 0 1k
xbh half low vdda 0 sg13g2_buf_1

xdac vdda 0 out code4 code3 code2 code1 code0 half bias_dac
vidac out nb 0

* The windings are DC shorts here, so the bases sit on the cold ends.
xcore vb1 vdda 0 vb2 vdda nb vb1 vb2 cs 0 lna_core

* replica held at the decision voltage
vcs cs_src 0 {0.65*vdd}
vics cs_src cs 0

.tran 2n 7.4u 0 2n

.control
set num_threads=1

* The kit draws each npn13G2 instance's area with a 10% sigma, whatever its Nx,
* so we impose the ratio on the area of the inner VBIC device of each Qb instance.
* Their names differ between the schematic and the extracted core, hence QB_DEVICE.
* The ratio of two sums of areas is skewed upward, so dac_range.py works out its
* 0.135% and 99.865% points for the instances it finds and writes them in for
* RATIO_LOW and RATIO_HIGH.
let iref = 2e-3
let tfirst = 1e-6
let tstep = 200e-9

let ratios = vector(3)
let ratios[0] = 1
let ratios[1] = RATIO_HIGH
let ratios[2] = RATIO_LOW

let need = vector(3)
let half_lsb = vector(3)
let current = vector(32)

let run_index = 0
while run_index < 3
  let r = ratios[run_index]
  alter @QB_DEVICE[area] = $&r
  save i(vics)
  run

  * replica current at the end of each code
  let k = 0
  while k < 32
    let t_read = tfirst + (k + 0.9) * tstep
    meas tran i_code find i(vics) at=$&t_read
    let current[k] = i_code
    let k = k + 1
  end

  * fractional code at which the replica meets the reference, extrapolated past either end
  let c = 0
  let step = current[1] - current[0]
  let c = (iref - current[0]) / step
  let k = 1
  while k < 32
    if current[k] le iref
      let step = current[k] - current[k - 1]
      if k lt 31
        let step = current[k + 1] - current[k]
      end
      let c = k + (iref - current[k]) / step
    end
    let k = k + 1
  end
  let need[run_index] = c
  let half_lsb[run_index] = 50 * step / iref

  let i_low = current[0] * 1e3
  let i_high = current[31] * 1e3
  echo "ratio $&r: code 0 gives $&i_low mA, code 31 gives $&i_high mA, needed code $&c"
  destroy
  let run_index = run_index + 1
end

let code_nominal = need[0]
let code_plus = need[1]
let code_minus = need[2]
let margin_low_codes = vecmin(need)
let margin_high_codes = 31 - vecmax(need)
let half_lsb_pct = vecmax(half_lsb)
echo "code_nominal = $&code_nominal"
echo "code_plus = $&code_plus"
echo "code_minus = $&code_minus"
echo "margin_low_codes = $&margin_low_codes"
echo "margin_high_codes = $&margin_high_codes"
echo "half_lsb_pct = $&half_lsb_pct"
.endc
.end
