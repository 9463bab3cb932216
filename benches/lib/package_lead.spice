* Supply lead of the package: bond wire and package lead, then the package trace

* l is the value of the lead sweep that gives the smallest Rollett K at fast_cold_wcs
.subckt package_lead outside inside params: l=0.3n r=0.2
llead outside joint {l}
rlead joint inside {r}
.ends package_lead
