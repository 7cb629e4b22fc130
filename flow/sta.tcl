# ----------------------------------------------------------------------------
# sta.tcl -- routed fq_ctrl slack at one corner with 5% derate
# ----------------------------------------------------------------------------
# env: RESULTS (flow results folder), LIBERTY, CHECK (max or min)

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay $::env(CHECK) -format full_clock_expanded
report_worst_slack -$::env(CHECK) -digits 4
