Quolna S21 and noise figure at 60 GHz on transistors at the calibrated code

* Run by model.py, which includes the netlist above, the top level without its includes,
* and the corner below. The code is found as sp finds it, with an operating point at each
* trial and the replica held at the decision voltage.

@TOP@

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
vcmp cmp_src 0 dc 0
rcmp cmp_src cmp_clk 100
cdec dec 0 5f
vhold iref 0 {0.65*vdd}

xdut rf_in rf_out vdda 0 iref code4 code3 code2 code1 code0 half cmp_clk dec quolna

vp1 src 0 dc 0 ac 1 portnum 1 z0 50
rsrc src rf_in 1e-3 temp=-10.15
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
let vs = @vdda[dc]
let reference = @REFERENCE@

* successive approximation with the half unit off, then the half unit on
let code = 0
let weight = 16
foreach bit 4 3 2 1 0
  alter vc$bit dc = $&vs
  op
  let replica = -vhold#branch
  if replica > reference
    alter vc$bit dc = 0
  else
    let code = code + weight
  end
  let weight = weight / 2
end
alter vhalf dc = $&vs
op
let replica_ma = -vhold#branch * 1000
echo "transistor_code = $&code"
echo "transistor_replica_ma = $&replica_ma"

sp lin 1 60e9 60e9 0
let s21_at60 = db(S_2_1)
echo "transistor_s21_db = $&s21_at60"

* noise figure as sp takes it, rsrc becomes the 50 ohm source at 290 K
alter vp1 z0 = 1e-3
alter rsrc = 50
noise v(rf_out) vp1 lin 1 60e9 60e9 1
let kboltz = 1.380649e-23
let gain = onoise_spectrum / inoise_spectrum
let source_kelvin = onoise_rsrc^2 / (4 * kboltz * 50 * gain^2)
let nf = 10 * log10(inoise_spectrum^2 / (4 * kboltz * 290 * 50))
if abs(source_kelvin - 290) < 0.5
  echo "transistor_nf_db = $&nf"
else
  echo "error: the source resistor is at $&source_kelvin K, not 290 K"
end
.endc
.end
