* Quolna drawn core: two common-emitter stages and their bias mirror

.subckt lna_core b1 c1 b2 c2 nb vb1 vb2 cs vss

* stage 1, 4 emitters at 4 mA for a low noise resistance and a 50 ohm input through T1
xq1 b1 c1 vss gain_stage nx=4 base_w=1.21u base_l=1.21u collector_w=7.98u collector_l=7.98u
+ damp_l=11.90u feedback_l=5.20u block_w=19.19u block_l=19.19u

* stage 2, 3 emitters at 3 mA, fewer than stage 1 so its Miller capacitance lets b2 reach 60 GHz
xq2 b2 c2 vss gain_stage nx=3 base_w=2.10u base_l=2.10u collector_w=2.44u collector_l=2.44u
+ damp_l=18.46u feedback_l=3.85u block_w=18.87u block_l=18.87u

* bias device, replica and cold-end decoupling
xbias nb vb1 vb2 cs vss bias_mirror

.ends lna_core
