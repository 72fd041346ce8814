# Worst slack of the finished layout at one corner, with that corner's Liberty alone loaded
set corner $::env(ALSRING_CORNER)
set liberty $::env([string toupper $corner]_LIB_FILES)
set results $::env(RESULTS_DIR)

foreach file $liberty {
    read_liberty $file
}
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(ALSRING_SDC)
read_spef $results/6_final.spef

sta::redirect_file_begin $::env(REPORTS_DIR)/7_corner_$corner.rpt
sta::report_line "== corner $corner"
sta::report_line "liberty [join [lmap file $liberty {file tail $file}] { }]"
sta::report_line "parasitics 6_final.spef"

sta::report_line "== setup"
report_worst_slack -max -digits 4
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4

sta::report_line "== hold"
report_worst_slack -min -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4

sta::report_line "== checks"
check_setup -verbose
sta::report_line "== end"
sta::redirect_file_end
