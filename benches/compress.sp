Quolna input 1 dB compression at 60 GHz, whole amplifier at the calibrated bias

.include ../spice/quolna.spice
.include lib/package_lead.spice

.param vdd=1.2
.param drive=1m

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

* 50 ohm ports, a 60 GHz tone at rf_in
* drive is the peak voltage that the source gives a matched load, so the open-circuit
* voltage is twice that. The tone rises over 30 ps to excite less ringing in the
* transformers.
bdrive emf 0 v = 2 * {drive} * min(time / 30p, 1) * sin(2 * pi * 60e9 * time)
rsrc emf rf_in 50
rload rf_out 0 50

.control
set num_threads=1
let vs = @vdda[dc]
let iref_target = 2m

* successive approximation as cal_sar does it, half unit off during the trials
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
echo "code = $&code"

* one transient a drive level, fundamental over six periods after ten
* The levels are -40 dBm for the small-signal gain, then -26 to -10 dBm in 2 dB steps.
* A reset before each level, because a second transient from the same state stops at its
* first time point with the HBT's temperature limiter fed a NaN. The reset drops every
* alter, so the code lines go in again from the code found above.
foreach drive 3.162e-3 15.85e-3 19.95e-3 25.12e-3 31.62e-3 39.81e-3 50.12e-3 63.10e-3 79.43e-3 100e-3
  alterparam drive = $drive
  reset
  let rest = code
  let weight = 16
  foreach bit 4 3 2 1 0
    if rest ge weight
      alter vc$bit dc = $&vs
      let rest = rest - weight
    end
    let weight = weight / 2
  end
  alter vhalf dc = $&vs
  save v(rf_out)
  tran 0.2p 266.7p 166.7p 0.2p
  linearize v(rf_out)
  let phase = 2 * pi * 60e9 * time
  let signal = v(rf_out) - mean(v(rf_out))
  let cosine = 2 * mean(signal * cos(phase))
  let sine = 2 * mean(signal * sin(phase))
  echo "drive $drive $&cosine $&sine"
  destroy all
end
.endc
.end
