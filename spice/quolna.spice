* Quolna top level: transformers, drawn core, bias DAC and comparator

.include lna_core.spice
.include xfmr_nonflipped.spice
.include xfmr_flipped.spice
.include emitter_line.spice
.include rf_pad.spice
.include pad_stub.spice

.subckt quolna rf_in rf_out vdda vss iref code4 code3 code2 code1 code0 half cmp_clk dec

* input match, rf_in AC-coupled to the T1 primary
* The series MIM takes part of the primary's reactance out, which moves the source impedance
* at the Q1 base toward its noise match near 60 GHz, and the emitter line gives the real part
* at the base (about wT Le).
xt1 t1_primary vss b1 vb1 vss xfmr_nonflipped
xblock_in rf_in t1_primary cap_cmim w=6.00u l=6.00u m=1

* rf_in pad and its ESD path
* A shorted TopMetal2 stub, 10 um wide and 400 um long, takes an HBM zap from the pad to vss
* and resonates the pad's 36 fF near 60 GHz, so it replaces the trim and the bleed. At 2 kV HBM
* (1.3 A peak) it carries 43 mA/um2 in 3 um of TopMetal2. The strip is 0.44 ohm and the model
* 1.9 ohm at DC with its Metal1 return, so the pad rises about 2.5 V at that peak. Its Q at
* 60 GHz is about 11, which costs about 0.4 dB of NF at slow_hot.
xpad_in rf_in vss rf_pad
xstub_in rf_in vss vss pad_stub

xcore b1 c1 e1 b2 c2 nb vb1 vb2 iref vss lna_core

* Q1 emitter degeneration, about 42 pH of TopMetal2 line to vss beside T1, with the drawn strap
xline e1 vss vss emitter_line

* flipped interstage
xt2 c1 vdd_t2 b2 vb2 vss xfmr_flipped

* supply end of the T2 primary
* xbypass_t2 (4 pF, 0.66 ohm at 60 GHz) is stage 1's return, since the package lead on vdda
* is 113 ohm or more there. At 2 pF it left 0.03 dB of in-band S21 at slow_hot. The two feed
* resistors (5 ohm) keep the stages apart through vdda, which lifted K at fast_cold_wcs from
* 1.54 with a bypass alone to 1.81, for 16 mV of drop at stage 1's 3.3 mA.
* The bypass sits at the winding's end, and lbypass_t2 is our estimate of its strap and of
* the ground plane back to the stage's emitter. Neither the kit's MIM model nor a C-only
* extraction has it, and at 5 pH it would cost 0.12 dB of in-band S21 at slow_hot.
xbypass_t2 vdd_t2 bypass_t2 cap_cmim w=51.6u l=51.6u m=1
lbypass_t2 bypass_t2 vss 2p
xfeed_t2_0 vdda vdd_t2 vss rppd w=20u l=0.5u b=0 m=1
xfeed_t2_1 vdda vdd_t2 vss rppd w=20u l=0.5u b=0 m=1

* damping of the lead
* A lead of 0.3 to 2 nH rings with the 24 pF on chip at 2.9 to 0.7 GHz. Each leg puts 10 ohm
* in series with 8 pF, so with the feed each stage's branch is 15 ohm and both give 7.5 ohm,
* near sqrt(L/C) of 4 to 9 ohm. With 2 pF bypasses the peak supply impedance at the primary
* was 6.5 to 21 ohm, against 31 to 187 ohm with the bypass alone.
xdamp_t2_0 vdd_t2 damp_t2 cap_cmim w=51.6u l=51.6u m=1
xdamp_t2_1 vdd_t2 damp_t2 cap_cmim w=51.6u l=51.6u m=1
xdamp_r_t2 damp_t2 vss vss rppd w=20u l=0.5u b=0 m=1

* output match, rf_out AC-coupled to the T3 secondary
* The series MIM retunes the output toward the low edge of the band, which lifts the smallest
* S21 from 57 to 64 GHz. At 5.5 um it took back most of what the rf_in stub's loss cost there.
* The rppd bleed (about 5 kohm) gives rf_out a DC path and holds abs(delta) below 1 at the low
* end of the sweep, where the port is blocked.
xt3 c2 vdd_t3 t3_secondary vss vss xfmr_nonflipped
xblock_out t3_secondary rf_out cap_cmim w=5.50u l=5.50u m=1
xtrim_out rf_out vss cap_cmim w=1.50u l=1.50u m=1
xbleed_out rf_out vss vss rppd w=0.5u l=10u b=0 m=1

* supply end of the T3 primary, as at T2 (2.2 mA, 11 mV of drop)
xbypass_t3 vdd_t3 bypass_t3 cap_cmim w=51.6u l=51.6u m=1
lbypass_t3 bypass_t3 vss 2p
xfeed_t3_0 vdda vdd_t3 vss rppd w=20u l=0.5u b=0 m=1
xfeed_t3_1 vdda vdd_t3 vss rppd w=20u l=0.5u b=0 m=1
xdamp_t3_0 vdd_t3 damp_t3 cap_cmim w=51.6u l=51.6u m=1
xdamp_t3_1 vdd_t3 damp_t3 cap_cmim w=51.6u l=51.6u m=1
xdamp_r_t3 damp_t3 vss vss rppd w=20u l=0.5u b=0 m=1

xdac vdda vss nb code4 code3 code2 code1 code0 half bias_dac

* replica collector doubles as the comparator input
xcmp vdda vss cmp_clk iref dec strongarm

.ends quolna
