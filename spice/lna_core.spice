* Quolna drawn core: two common-emitter stages and their bias mirror

.subckt lna_core b1 c1 b2 c2 nb vb1 vb2 cs vss

* stage 1, 2 mA
xq1 b1 c1 vss gain_stage nx=2

* stage 2, 3 mA
xq2 b2 c2 vss gain_stage nx=3

* bias device, replica and cold-end decoupling
xbias nb vb1 vb2 cs vss bias_mirror

.ends lna_core
