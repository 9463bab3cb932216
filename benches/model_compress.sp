Quolna model parameters, compression of one gain stage at 60 GHz

* Run by model.py once a stage, which includes the netlist above, places the core with the
* other stage idle, writes in the calibrated code, the drive levels, the drive and its
* source, the stage's load and the node read, and includes the corner below.
* Stage 1 is driven through T1 from 50 ohm and works into a parallel R, L and C on c1 that
* give the input impedance of the interstage, stage 2 and T3 into 50 ohm. Stage 2 is
* driven at its base through a parallel R, L and C that give the source impedance of T1,
* stage 1 and the interstage, and works through T3 into 50 ohm.

vdda vdda 0 {vdd}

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
vcmp cmp_clk 0 0
cdec dec 0 5f
vhold cs 0 {0.65*vdd}
vdac dac_out nb 0

@CORE@
@DRIVE@

.control
set num_threads=1
let vs = @vdda[dc]

* fundamental over six periods, after two periods to settle
* The mean comes off first, because the grid holds both ends of the window and a DC level
* on c1 would leak into the cosine.
* A reset before each drive level, because a second transient from the same state stops
* at its first time point with the HBT's temperature limiter fed a NaN. The reset drops
* every alter, so the code and the source or load go in again each time.
foreach drive @DRIVES@
@SETUP@
  alter @vdrive[sin] = [ 0 $drive 60e9 ]
  save v(@OUTPUT@)
  tran 0.2p 133.4p 33.4p 0.2p
  linearize v(@OUTPUT@)
  let phase = 2 * 3.14159265358979 * 60e9 * time
  let signal = v(@OUTPUT@) - mean(v(@OUTPUT@))
  let cosine = 2 * mean(signal * cos(phase))
  let sine = 2 * mean(signal * sin(phase))
  echo "drive $drive $&cosine $&sine"
  reset
end
.endc
.end
