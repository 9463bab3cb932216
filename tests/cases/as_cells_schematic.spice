* area split case: the schematic hierarchy, feed resistors in the bias mirror
.subckt gain_stage b c e f vss nx=4
XQ1 c b e vss npn13G2 nx={nx}
XC1 b vss cap_cmim w=1u l=1u m=1
.ends
.subckt bias_mirror nb vb1 vb2 cs vss
XQB1 nb bb1 vss vss npn13G2 nx=1
XQR1 cs br1 vss vss npn13G2 nx=1
XRB1 nb bb1 vss rppd w=1e-6 l=3.6e-6 m=1 b=0
XRV1 nb vb1 vss rppd w=4e-6 l=3.6e-6 m=1 b=0
XRV2 vb2 nb vss rppd w=2e-6
+ l=3.6e-6 m=1 b=0
.ends
.subckt lna_core b1 c1 e1 b2 c2 nb vb1 vb2 cs vss
xq1 b1 c1 e1 vss vss gain_stage nx=4
xq2 b2 c2 vss b2 vss gain_stage nx=2
xbias nb vb1 vb2 cs vss bias_mirror
.ends
