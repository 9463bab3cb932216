Quolna model parameters, compression of the output stage at 60 GHz

* Run by model.py, which includes the netlist above, places the core with stage 1 idle,
* the output transformer and its trim, writes in the calibrated code, the drive levels and
* the source impedance that stage 2 sees, and includes the corner below. The base of
* stage 2 is driven from its cold end through a parallel R, L and C that give that source
* impedance at 60 GHz, and the output works into 50 ohm.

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
vdrive drive2 vb2 dc 0 sin(0 1m 60e9)
rsource2 drive2 b2 1k
lsource2 drive2 b2 1n
csource2 drive2 b2 1f
rload rf_out 0 50

.control
set num_threads=1
let vs = @vdda[dc]

* fundamental over six periods, after two periods to settle
* A reset before each drive level, because a second transient from the same state stops
* at its first time point with the HBT's temperature limiter fed a NaN. The reset drops
* every alter, so the code and the source go in again each time.
foreach drive @DRIVES@
@SETUP@
  alter @vdrive[sin] = [ 0 $drive 60e9 ]
  save v(rf_out)
  tran 0.2p 133.4p 33.4p 0.2p
  linearize v(rf_out)
  let phase = 2 * 3.14159265358979 * 60e9 * time
  let cosine = 2 * mean(v(rf_out) * cos(phase))
  let sine = 2 * mean(v(rf_out) * sin(phase))
  echo "drive $drive $&cosine $&sine"
  reset
end
.endc
.end
