Quolna S-parameters and noise figure at the calibrated bias

.include ../spice/quolna.spice
.include lib/package_lead.spice

.param vdd=1.2

* The first Newton step from zero can feed the HBT's temperature limiter a NaN that stays in
* its state, and a later operating point of the search then fails (fast_cold_wcs sample 51 of
* 100). Starting from gmin stepping avoids it, and the figures do not move.
.option noopiter

* the chip's vdda pad through the package, ground is the chip's plane
vdda supply 0 {vdd}
xlead supply vdda package_lead

* code lines, set by the search below
vc4 c4_src 0 dc 0
vc3 c3_src 0 dc 0
vc2 c2_src 0 dc 0
vc1 c1_src 0 dc 0
vc0 c0_src 0 dc 0
vhalf half_src 0 dc 0
rc4 c4_src code4 100
rc3 c3_src code3 100
rc2 c2_src code2 100
rc1 c1_src code1 100
rc0 c0_src code0 100
rhalf half_src half 100

* comparator clock held low, decision output lightly loaded
vcmp cmp_src 0 dc 0
rcmp cmp_src cmp_clk 100
cdec dec 0 5f

* cs held at the decision voltage, the meter reads the replica current
vhold iref 0 {0.65*vdd}

xdut rf_in rf_out vdda 0 iref code4 code3 code2 code1 code0 half cmp_clk dec quolna

* 50 ohm ports
* rsrc is a short for .sp and becomes the 290 K source for .noise. ngspice adds tnom
* to a resistor's instance temperature in its noise, so -10.15 C gives 290 K; the
* control block measures that temperature and withholds nf_db if it is off.
vp1 src 0 dc 0 ac 1 portnum 1 z0 50
rsrc src rf_in 1e-3 temp=-10.15
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
let vs = @vdda[dc]
let iref_target = 2m
let tcorner = $temp
if tcorner > 42
  let tother = 0
else
  let tother = 85
end

* pass 1 searches at the corner's own temperature, pass 2 at the other end of the range
foreach pass 1 2
  * A reset after the temperature step, because the first operating point at the
  * other end can otherwise fail from the old solution with a NaN device temperature
  * (fast_cold_wcs, trial code 20 at 85 C).
  if $pass = 2
    option temp = $&tother
    reset
  end

  * successive approximation as cal_sar does it, half unit off during the trials
  alter vhalf dc = 0
  foreach bit 4 3 2 1 0
    alter vc$bit dc = 0
  end
  let code = 0
  let weight = 16
  foreach bit 4 3 2 1 0
    alter vc$bit dc = $&vs
    op
    let ir = -vhold#branch
    if ir > iref_target
      alter vc$bit dc = 0
    else
      let code = code + weight
    end
    let weight = weight / 2
  end
  alter vhalf dc = $&vs
  option temp = $&tcorner
  op
  let replica_ma = -vhold#branch * 1000
  if $pass = 1
    echo "replica_ma = $&replica_ma"

    * stage currents per emitter against the replica's
    * Each collector takes its DC current through the winding above it, which is outside the
    * drawn core, so this probe holds after extraction. The emitter counts are those of lna_core.
    let replica_emitters = 2
    let stage1_emitters = 3
    let stage2_emitters = 2
    let replica_per_emitter = replica_ma / replica_emitters
    let stage1_per_emitter = -l.xdut.xt2.lp#branch * 1000 / stage1_emitters
    let stage2_per_emitter = -l.xdut.xt3.lp#branch * 1000 / stage2_emitters
    let stage1_ratio = stage1_per_emitter / replica_per_emitter
    let stage2_ratio = stage2_per_emitter / replica_per_emitter
    if abs(stage1_ratio - 1) gt abs(stage2_ratio - 1)
      let stage_ratio = stage1_ratio
    else
      let stage_ratio = stage2_ratio
    end
    echo "stage1_ma_per_emitter = $&stage1_per_emitter"
    echo "stage2_ma_per_emitter = $&stage2_per_emitter"
    echo "replica_ma_per_emitter = $&replica_per_emitter"
    echo "stage_ratio = $&stage_ratio"
  end

  * S-parameters
  alter vp1 z0 = 50
  alter rsrc = 1e-3
  sp lin 239 1e9 120e9 0
  let s11db = db(S_1_1)
  let s21db = db(S_2_1)
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
  meas sp s21_at60 find s21db at=60e9
  meas sp s11_worst max s11db from=57e9 to=64e9
  let k_low = vecmin(rollett)
  let delta_high = vecmax(mag(delta))

  * band figures, 57 to 64 GHz
  * The band is read from the vectors, 15 points of the 0.5 GHz grid, and both meas results
  * are held to the same vectors within 1 mdB (meas interpolates), because a failed meas
  * leaves an older value behind.
  let hz = real(frequency)
  let inband = (hz ge 56.9e9) and (hz le 64.1e9)
  let band_points = mean(inband) * length(inband)
  let s21_band_low = vecmin(s21db + 1e3 * (1 - inband))
  let s21_band_high = vecmax(s21db - 1e3 * (1 - inband))
  let s11_band_high = vecmax(s11db - 1e3 * (1 - inband))
  let s21_ripple = s21_band_high - s21_band_low
  let grid60 = hz[118]
  let band_error = abs(band_points - 15) + abs(grid60 - 60e9) / 1e9
  let meas_error = abs(s21_at60 - s21db[118]) + abs(s11_worst - s11_band_high)
  if band_error gt 1e-6
    echo "error: the sweep puts $&band_points points in 57 to 64 GHz and $&grid60 Hz at index 118"
  end
  if meas_error gt 1e-3
    echo "error: meas gives S21 $&s21_at60 dB at 60 GHz and S11 $&s11_worst dB, the vectors another"
  end
  let figures_ok = (band_error lt 1e-6) and (meas_error lt 1e-3)

  if $pass = 1
    * curves for the datasheet, in the run folder
    set wr_singlescale
    set wr_vecnames
    wrdata sp_curves.txt s21db s11db rollett
    if figures_ok
      echo "code = $&code"
      echo "s21_db = $&s21_at60"
      echo "s11_max_db = $&s11_worst"
      echo "s21_band_min_db = $&s21_band_low"
      echo "s21_ripple_db = $&s21_ripple"
    end
    echo "k_min = $&k_low"
    echo "delta_max = $&delta_high"

    * noise figure, the output port stays a noiseless 50 ohm load
    alter vp1 z0 = 1e-3
    alter rsrc = 50
    noise v(rf_out) vp1 lin 1 60e9 60e9 1
    let kboltz = 1.380649e-23
    let gain = onoise_spectrum/inoise_spectrum
    let source_kelvin = onoise_rsrc^2/(4*kboltz*50*gain^2)
    let nf = 10*log10(inoise_spectrum^2/(4*kboltz*290*50))
    if abs(source_kelvin - 290) < 0.5
      echo "nf_db = $&nf"
    else
      echo "error: the source resistor is at $&source_kelvin K, not 290 K"
    end

    * NF from 50 to 70 GHz for the datasheet, apart from the 60 GHz figure
    * noise leaves its integrated plot current, so the spectrum is one plot back. The
    * vectors above stay in their own plot, hence the constant written out.
    noise v(rf_out) vp1 lin 5 50e9 70e9
    setplot previous
    let nf_band = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
    wrdata nf_curve.txt nf_band
    destroy all
  else
    echo "frozen_code = $&code"
    if figures_ok
      echo "s21_frozen_db = $&s21_at60"
    end
    echo "k_frozen_min = $&k_low"
  end
end
.endc
.end
