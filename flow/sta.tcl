# OpenSTA on the routed cal_sar, one Liberty corner per run
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)
set reports $::env(STA_REPORTS)

read_liberty $::env(STA_LIBERTY)
read_verilog $results/6_final.v
link_design cal_sar
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap} > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap} > $reports/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/${corner}_drv.rpt
report_checks -unconstrained -path_delay max -digits 3 > $reports/${corner}_unconstrained.rpt
