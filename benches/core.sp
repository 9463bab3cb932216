Quolna drawn core between its transformer models, S21 at the trimmed replica current

.include ../spice/xfmr_nonflipped.spice
.include ../spice/xfmr_flipped.spice
.include ../spice/emitter_line.spice
.include ../spice/rf_pad.spice
.include ../spice/pad_stub.spice
.include lib/package_lead.spice

.param vdd=1.2

* the chip's vdda pad through the package, ground is the chip's plane
vdda supply 0 {vdd}
xlead supply vdda package_lead

* transformers, emitter line, rf_in pad and stub, and port trims as at the top level
xt1 t1_primary 0 b1 vb1 0 xfmr_nonflipped
xblock_in rf_in t1_primary cap_cmim w=6.00u l=6.00u m=1
xpad_in rf_in 0 rf_pad
xstub_in rf_in 0 0 pad_stub
xdut b1 c1 e1 b2 c2 nb vb1 vb2 cs 0 lna_core
xline e1 0 0 emitter_line
xt2 c1 vdd_t2 b2 vb2 0 xfmr_flipped
xt3 c2 vdd_t3 t3_secondary 0 0 xfmr_nonflipped
xblock_out t3_secondary rf_out cap_cmim w=5.50u l=5.50u m=1
xtrim_out rf_out 0 cap_cmim w=1.50u l=1.50u m=1
xbleed_out rf_out 0 0 rppd w=0.5u l=10u b=0 m=1

* supply ends of the T2 and T3 primaries, bypass, feed and damping as at the top level
xbypass_t2 vdd_t2 bypass_t2 cap_cmim w=51.6u l=51.6u m=1
lbypass_t2 bypass_t2 0 2p
xfeed_t2_0 vdda vdd_t2 0 rppd w=20u l=0.5u b=0 m=1
xfeed_t2_1 vdda vdd_t2 0 rppd w=20u l=0.5u b=0 m=1
xdamp_t2_0 vdd_t2 damp_t2 cap_cmim w=51.6u l=51.6u m=1
xdamp_t2_1 vdd_t2 damp_t2 cap_cmim w=51.6u l=51.6u m=1
xdamp_r_t2 damp_t2 0 0 rppd w=20u l=0.5u b=0 m=1
xbypass_t3 vdd_t3 bypass_t3 cap_cmim w=51.6u l=51.6u m=1
lbypass_t3 bypass_t3 0 2p
xfeed_t3_0 vdda vdd_t3 0 rppd w=20u l=0.5u b=0 m=1
xfeed_t3_1 vdda vdd_t3 0 rppd w=20u l=0.5u b=0 m=1
xdamp_t3_0 vdd_t3 damp_t3 cap_cmim w=51.6u l=51.6u m=1
xdamp_t3_1 vdd_t3 damp_t3 cap_cmim w=51.6u l=51.6u m=1
xdamp_r_t3 damp_t3 0 0 rppd w=20u l=0.5u b=0 m=1

* bench current into nb, trimmed below
ibias vdda nb dc 2m

* cs held at the decision voltage
vhold cs 0 {0.65*vdd}

vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
let iref_target = 2m

* bisection on the bench current until the replica carries the reference current
let low = 0.2m
let high = 10m
let step = 0
while step < 40
  let mid = (low + high) / 2
  alter ibias dc = $&mid
  op
  let ir = -vhold#branch
  if ir > iref_target
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let mid = (low + high) / 2
alter ibias dc = $&mid
op
let replica_ma = -vhold#branch * 1000
let bias_ma = mid * 1000
echo "replica_ma = $&replica_ma"
echo "bias_ma = $&bias_ma"

sp lin 239 1e9 120e9 0
let s21db = db(S_2_1)
meas sp s21_at60 find s21db at=60e9
echo "s21_db = $&s21_at60"
.endc
.end
