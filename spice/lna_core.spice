* Quolna drawn core: two common-emitter stages and their bias mirror

.subckt lna_core b1 c1 e1 b2 c2 nb vb1 vb2 cs vss

* stage 1, 3 emitters at 3 mA, emitter out on e1 to the degeneration line
* Its input resistance comes from the line (wT Le), so it carries no shunt feedback. With f on
* vss the second series RC is a collector damper like the first, and the two share the damping.
xq1 b1 c1 e1 vss vss gain_stage nx=3 base_w=1.21u base_l=1.21u collector_w=1.25u collector_l=1.25u
+ damp_l=22.10u feedback_l=11.05u block_w=1.25u block_l=1.25u

* stage 2, 2 emitters at 2 mA, emitter on vss, shunt feedback with f on b2
* Two emitters keep Q2's input and Miller capacitance low enough that the flipped interstage
* peaks near 50 GHz rather than 40 GHz, where K was smallest.
* The collector damper is a low 4 um of rppd behind 6 um of MIM. It holds K above 1 near 43 GHz
* at fast_cold_wcs over mismatch once the windings carry their skin-effect resistance. The rf_in
* pad stub's loss damps the input as well, which let the damper go from 2.5 to 4 um for about
* 0.37 dB of S21 at slow_hot.
xq2 b2 c2 vss b2 vss gain_stage nx=2 base_w=1.46u base_l=1.46u collector_w=6.00u collector_l=6.00u
+ damp_l=4.00u feedback_l=7.32u block_w=19.16u block_l=19.16u

* bias device, replica and cold-end decoupling
xbias nb vb1 vb2 cs vss bias_mirror

.ends lna_core
