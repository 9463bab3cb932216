* Bench reference current: kit PMOS mirror, 1 to 4, on a bench supply

.subckt iref_mirror vbench out
* 0.511 mA in, 2.0 mA out at the decision voltage at typ
iin ng 0 0.511m
* long channels for output resistance, wide for about 0.35 V of compliance at 1.08 V
xm1 ng ng vbench vbench sg13_lv_pmos w=120u l=1u ng=24
xm2 out ng vbench vbench sg13_lv_pmos w=480u l=1u ng=96
.ends iref_mirror
