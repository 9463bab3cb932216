* area split case: a flat extracted core with two stage-2 instances and two feeds to vb2
.subckt lna_core b1 c1 e1 b2 c2 nb vb1 vb2 cs vss
X0 nb well_1 vss rppd l=3.6u w=1u b=0
X7 nb vb2 vss rppd l=3.6u w=2u b=0
X8 vb2 nb vss rppd l=3.6u w=2u b=0
X14 nb vb1 vss rppd l=3.6u w=4u b=0
X20 cs well_1 vss vss npn13g2 nx=1
Xq2_XQ1 c2 b2 vss vss npn13g2 nx=1
Xq2_XQ2 c2 b2a vss vss npn13g2 nx=1
Xq1_XQ1 c1 b1 e1 vss npn13g2 nx=4
.ends
