# one library set alone, as sign-off judges
foreach library $::env(LIBRARIES) {
  read_liberty $library
}
read_db $::env(ODB)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)

report_units
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -digits 2
report_checks -path_delay min -digits 2
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
