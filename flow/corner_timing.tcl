set run $::env(SLAKE_RUN)
set corner $::env(SLAKE_CORNER)
set libraries {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
set wiring {slow max fast min}
set report $run/timing_$corner.rpt

read_db $run/results/sky130hd/slake_ctrl/base/6_final.odb
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/[dict get $libraries $corner]
set_cmd_units -time ns -capacitance pF

# constraints before parasitics, so that set_load is not lost
set ::clock_tree_built 1
source $::env(SLAKE_SDC)

# the slow corner with the kit's largest wiring RC, the fast one with its least
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.[dict get $wiring $corner].calibre
write_spef $run/6_final_$corner.spef
read_spef $run/6_final_$corner.spef

# worst paths, then the figures
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3 > $report
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
