* rf_in pad, its capacitance alone
* The kit has no pad model, so the capacitance is our own estimate from the Magic extraction
* coefficients of the kit: a 60 um square of TopMetal2 on TopMetal1 over a grounded Metal1 shield,
* TopMetal1 to Metal1 at 7.304 aF/um2 and 39.68 aF/um of edge, 3600 x 7.304 + 240 x 39.68 aF.
* The shield keeps the pad off the lossy substrate, so no loss is modelled.
.subckt rf_pad pad gnd
cpad pad gnd 36f
.ends rf_pad
