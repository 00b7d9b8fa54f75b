# Control logic timing at one corner

set corner $::env(CTRL_CORNER)
set results $::env(CTRL_RESULTS)

# read the routed netlist and its extraction
read_liberty $::env(CTRL_LIB)
read_verilog $results/6_final.v
link_design emmlox_ctrl
read_sdc $::env(CTRL_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# list unannotated nets and unconstrained endpoints for the calling script
report_parasitic_annotation
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "ctrl_sta: %s setup %.4f hold %.4f" $corner [worst_slack -max] [worst_slack -min]]
