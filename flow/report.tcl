set results $::env(RESULTS_DIR)
set platform $::env(FLOW_HOME)/platforms/sky130hd
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_100C_1v95.lib

# the flow's own SDC, which carries the 5 % derate
read_sdc $::env(BORT_ROOT)/flow/bort_trim.sdc
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $results/6_report.spef
read_spef $results/6_report.spef

foreach corner {slow fast} {
    puts "== corner $corner setup"
    report_checks -path_delay max -corner $corner -group_path_count 100 -format full_clock_expanded
    puts "== corner $corner hold"
    report_checks -path_delay min -corner $corner -group_path_count 100 -format full_clock_expanded
}

puts "== antenna"
puts "antenna_nets [check_antennas -report_file $results/6_report_antenna.log]"
